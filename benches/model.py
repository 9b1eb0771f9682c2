#!/usr/bin/env python3
"""Count model bench"""

import dataclasses
import importlib.util
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibtherm import blocks, mismatch, model, noise, trim  # noqa: E402
from hibtherm.measure import SimulationError, TransientStall, parse_figures  # noqa: E402
from hibtherm.session import Session  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(trim_bench)

REFERENCE_V = noise.REFERENCE_V
REFERENCE_CURRENT_A = 1e-6
RAMP_MIDDLE_V = noise.RAMP_MIDDLE_V
SWEEP = "110 -40 -5"
FEED_STEP = 1.2
FEED_PASSES = 6
FEED_SETTLED = 1e-4
OSCILLATOR_TEMPS_C = (27.0, -40.0, 110.0)
SKIP_PERIODS = 2
PERIODS = 20
FIRST_STOP_S = 16e-6

# Reference drifts for the datasheet: 50 ppm/K straight, and a parabola in a 0.1 % box peaking at 35 C
REFERENCE_ALPHA_PER_K = 50e-6
REFERENCE_BOX = 1e-3
REFERENCE_PEAK_C = 35.0
LONGER_RUNS = 2


HEADER = """\
.include {header}
.include {netlist}
"""

# Replica of the ladder leg with its cascode, so that the leg copies the set current closely
REPLICA = """\
XMreplica replica pg vdda vdda {model} w={w:.6g} l={l:.6g} ng={fingers}
XMreplica_cascode pg xmirror.{cascode_gate} replica vdda {cascode_model} w={cw:.6g} l={cl:.6g} ng={cfingers}
"""

ELEMENT_DECK = """\
* hibtherm element fed from the mirror as in the loop
{header}
.param feed=1 line27=1 line_slope=0 r27=1 tc1=0 tc2=0

Vdd vdda 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vlow low 0 0

* reference ladder at code 32, for R_tap
Iref 0 reference_top {reference_current}
Xreference vdda 0 reference_top reference_tap low low low low low high trim_ladder
XMreference_load vdda reference_tap vdda vdda sg13_lv_pmos w=2u l=1u ng=1

* set the ladder leg to feed * vsense / R_tap, as the OTA does, from the line and the ladder
* of the previous pass. A source that read v(vsense) and v(reference_tap) failed to solve
* at ff and 27 C, because both start at zero.
Bfeed pg 0 I={{feed}}*({{line27}}+{{line_slope}}*(temper-27))/({{r27}}*(1+{{tc1}}*(temper-27)+{{tc2}}*(temper-27)*(temper-27)))
{replica}
* mirror with ammeters in the ladder and element legs, the other legs held mid-ramp
Xmirror vdda 0 pg iloop_leg held held held ielem_leg pmos_mirror
Vloop iloop_leg top 0
Xladder vdda 0 top tap low low low low low high trim_ladder
Velement ielem_leg ielem 0
Xelement ielem vsense 0 vdda ielem ptat_element
Vhold held 0 {ramp}

* Give every node 1 TOhm to ground for the operating point at ss and -40 C
.options rshunt=1e12
.end
"""

OSCILLATOR_DECK = """\
* hibtherm oscillator fed from the mirror
{header}
.include {root}/spice/relax_osc.sp
.param iset=1u vladder=0.07 velement=0.6

Vdd vdda 0 {{vdd}}

* set pg from a current, through a replica of the ladder leg
Iset pg 0 {{iset}}
{replica}
* hold the ladder and element legs at their loop voltages, the OTA's leg mid-ramp
Xmirror vdda 0 pg iloop iosc icmp held ielem pmos_mirror
Vladder iloop 0 {{vladder}}
Velement ielem 0 {{velement}}
Vhold held 0 {ramp}

* bench reference and oscillator as in the conversion deck
Vref vref_drive 0 {reference}
Rref vref_drive vref 10k
Cref vref 0 10p
Xoscillator vdda 0 iosc icmp vref osc_out relax_osc
Cpin osc_out 0 10f

* Hold the local truncation error to its plain estimate, as the conversion deck does
.options trtol=1
.ic v(iosc)=0
.end
"""

ELEMENT_VECTORS = "v(vsense) v(reference_tap) v(ielem) i(vloop) i(velement)"


def replica_lines(subcircuits):
    main, cascode = mismatch.mirror_leg(subcircuits, "iloop")
    if cascode is None:
        raise mismatch.NetlistError("the ladder leg of pmos_mirror has no cascode")
    return REPLICA.format(model=main.model, w=main.w, l=main.l, fingers=main.fingers,
                          cascode_gate=cascode.gate, cascode_model=cascode.model,
                          cw=cascode.w, cl=cascode.l, cfingers=cascode.fingers)


def write_deck(run_dir, name, text):
    path = run_dir / name
    path.write_text(text)
    return path


def element_block(run_dir, header, replica):
    """The element's straight line, its current gain and the ladder at code 32.

    The element is fed at the line of the previous pass over the ladder, and
    the passes end when the line stands still.
    """
    deck = write_deck(run_dir, "model_element.sp", ELEMENT_DECK.format(
        header=header, replica=replica, reference_current=REFERENCE_CURRENT_A, ramp=RAMP_MIDDLE_V))

    # Start from a current in proportion to absolute temperature
    kelvin = model.REFERENCE_C + trim.KELVIN
    feed = {"line27": REFERENCE_CURRENT_A, "line_slope": REFERENCE_CURRENT_A / kelvin, "r27": 1.0,
            "tc1": 0.0, "tc2": 0.0}
    with Session(deck, run_dir, run_dir / "model_element.log") as session:
        def sweep(name, temps, factor=1.0):
            settings = "\n".join(f"alterparam {key}={value:.9e}" for key, value in feed.items())
            session.command(f"{settings}\nalterparam feed={factor}\nreset\nsave {ELEMENT_VECTORS}\n"
                            f"dc temp {temps}\nwrdata {run_dir}/{name} {ELEMENT_VECTORS}\ndestroy all")
            return blocks.read_columns(run_dir / name, 5)

        for number in range(1, FEED_PASSES + 1):
            print(f"element and ladder, temperature sweep, pass {number}", flush=True)
            temps, (vsense, tap, ielem, _, _) = sweep("element_sweep.txt", SWEEP)
            _, (vsense_27, tap_27, ielem_27, loop_27, element_27) = sweep("element_27c.txt", "27 27 1")
            resistance = [value / REFERENCE_CURRENT_A for value in tap]
            resistance_27 = tap_27[0] / REFERENCE_CURRENT_A
            tc1, tc2 = blocks.anchored_quadratic(temps, resistance, resistance_27)
            slope = blocks.anchored_line(temps, vsense, vsense_27[0])
            moved = float("inf")
            if number > 1:
                moved = max(abs(vsense_27[0] / feed["line27"] - 1), abs(slope / feed["line_slope"] - 1))
            feed = {"line27": vsense_27[0], "line_slope": slope, "r27": resistance_27, "tc1": tc1, "tc2": tc2}
            print(f"pass {number}: vsense {1e3 * vsense_27[0]:.5f} mV at 27 C, slope {1e6 * slope:.5f} uV/K, "
                  f"moved {moved:.2e}", flush=True)
            if moved < FEED_SETTLED:
                break
        else:
            raise SimulationError(f"the element's line still moved {moved:.2e} after {FEED_PASSES} passes")

        print(f"element at {FEED_STEP:g} times its feed", flush=True)
        _, (vsense_up, _, _, _, element_up) = sweep("element_fed_up.txt", "27 27 1", FEED_STEP)

    figures = {
        "ptat_slope_v_per_k": slope,
        "vsense_offset_v": vsense_27[0] - slope * (model.REFERENCE_C + trim.KELVIN),
        "element_current_gain": blocks.current_gain(vsense_27[0], vsense_up[0], element_27[0], element_up[0]),
        "resistance_ohm": resistance_27,
        "resistor_tc1": tc1,
        "resistor_tc2": tc2,
    }
    extras = {
        "vsense_block_27c_mv": 1e3 * vsense_27[0],
        "element_share_of_loop": element_27[0] / loop_27[0],
        "ielem": {**dict(zip(temps, ielem)), model.REFERENCE_C: ielem_27[0]},
        "feed_passes": number,
    }
    return figures, extras


def loop_block(run_dir, subcircuits):
    """OTA offset, gm/Id for the mismatch spreads and the noise of the converter loop."""
    deck = write_deck(run_dir, "model_loop.sp", noise.loop_deck(
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], model.REFERENCE_CODE))
    instances = {"ptat_element": "xelement", "vi_ota": "xota", "pmos_mirror": "xmirror", "comparator": "xcomparator"}
    probes = mismatch.devices_to_probe(subcircuits)

    lines = ["let ota_offset_v = v(tap) - v(vsense)", "let probe_a = i(vprobe)", "let vsense_v = v(vsense)"]
    names = ["ota_offset_v", "probe_a", "vsense_v"]
    for role, (cell, device) in probes.items():
        path = f"@n.{instances[cell]}.{device.name}.n{device.model}".lower()
        lines += [f"let gm_{role} = {path}[gm]", f"let id_{role} = abs({path}[ids])"]
        names += [f"gm_{role}", f"id_{role}"]
    with Session(deck, run_dir, run_dir / "model_loop.log") as session:
        print("converter loop, operating point at 27 C", flush=True)
        output = session.command("option temp=27\nop\n" + "\n".join(lines) + "\nprint " + " ".join(names))
        values = parse_figures(output, names)

        print("converter loop, noise at 27 C", flush=True)
        session.command(noise.noise_command(run_dir / "loop_noise.raw"))

        print("converter loop, temperature sweep", flush=True)
        session.command(f"save v(tap) v(vsense)\ndc temp {SWEEP}\nwrdata {run_dir}/loop_sweep.txt v(tap) v(vsense)")

    temps, (tap, vsense) = blocks.read_columns(run_dir / "loop_sweep.txt", 2)
    offsets = [high - low for high, low in zip(tap, vsense)]
    figures = {
        "ota_offset_v": values["ota_offset_v"],
        "ota_offset_tc_per_k": blocks.anchored_tc(temps, offsets, values["ota_offset_v"]),
    }
    gm_over_id = {role: values[f"gm_{role}"] / values[f"id_{role}"] for role in probes}
    spectrum = blocks.read_ascii_raw(run_dir / "loop_noise.raw")
    extras = {"probe_a": values["probe_a"], "vsense_loop_27c_mv": 1e3 * values["vsense_v"]}
    return figures, gm_over_id, spectrum, extras


def oscillator_run(session, run_dir, temp_c, current_a, vladder, velement, vdd, stop_s):
    """One oscillator transient, run longer while it holds too few periods."""
    wave = run_dir / "oscillator.txt"
    for attempt in range(LONGER_RUNS + 1):
        for step in (trim_bench.MAX_STEP,) + trim_bench.RETRY_STEPS:
            session.command(f"alterparam iset={current_a:.6e}\nalterparam vladder={vladder:.6e}\n"
                            f"alterparam velement={velement:.6e}\nreset\noption temp={temp_c}")
            try:
                session.command(f"save osc_out iosc i(vladder)\ntran 1n {stop_s:.4e} 0 {step}\n"
                                f"wrdata {wave} v(osc_out) v(iosc) i(vladder)\ndestroy all")
                break
            except TransientStall:
                if step == trim_bench.RETRY_STEPS[-1]:
                    raise
                session.command("destroy all")
                print(f"oscillator at {temp_c:g} C stalled at a {step} step, run again at the next", flush=True)
        times, (output, capacitor, current) = blocks.read_columns(wave, 3)
        try:
            return blocks.oscillator_timing(times, output, capacitor, current, vdd / 2, REFERENCE_V,
                                            SKIP_PERIODS, PERIODS)
        except SimulationError:
            if attempt == LONGER_RUNS:
                raise
            stop_s *= 1.5
            print(f"oscillator at {temp_c:g} C held too few periods, run to {stop_s:.3g} s", flush=True)


def oscillator_block(run_dir, header, replica, loop_parameters, ielem, vdd):
    """Current gain and dead time at the loop's own current, 27 C first."""
    deck = write_deck(run_dir, "model_oscillator.sp", OSCILLATOR_DECK.format(
        header=header, replica=replica, root=ROOT, reference=REFERENCE_V, ramp=RAMP_MIDDLE_V))
    timings = {}
    with Session(deck, run_dir, run_dir / "model_oscillator.log") as session:
        stop_s = FIRST_STOP_S
        for temp_c in OSCILLATOR_TEMPS_C:
            current = model.loop_current_a(loop_parameters, temp_c)
            vladder = current * model.tap_resistance_ohm(loop_parameters, temp_c)
            if model.REFERENCE_C in timings:
                reference = timings[model.REFERENCE_C]
                stop_s = 1.2 * (SKIP_PERIODS + PERIODS + 2) * reference["period_s"] * reference["current_a"] / current
            print(f"oscillator at {temp_c:g} C, {1e6 * current:.4f} uA", flush=True)
            timings[temp_c] = oscillator_run(session, run_dir, temp_c, current, vladder, ielem[temp_c], vdd, stop_s)
            print(f"oscillator at {temp_c:g} C: period {1e9 * timings[temp_c]['period_s']:.3f} ns, "
                  f"dead time {1e9 * timings[temp_c]['dead_s']:.3f} ns", flush=True)

    reference = timings[model.REFERENCE_C]
    others = [temp_c for temp_c in OSCILLATOR_TEMPS_C if temp_c != model.REFERENCE_C]
    figures = {
        "current_gain_hz_per_a": reference["current_gain_hz_per_a"],
        "delay_s": reference["dead_s"],
        "delay_tc_per_k": blocks.anchored_tc(others, [timings[temp_c]["dead_s"] for temp_c in others],
                                             reference["dead_s"]),
    }
    return figures, timings


def noise_estimate(loop_noise, subcircuits, parameters, probe_a):
    """Count noise of one conversion from the loop's .noise, each block's share, and the drift below it.

    The count moves by the charging time's share of a relative change of the
    oscillator leg's current.
    """
    frequencies, devices = blocks.device_noise(*loop_noise)

    # Check that the ladder's rppd segments themselves make noise
    segments = {device.name.lower() for device in subcircuits["trim_ladder"].devices if device.model == "rppd"}
    if not blocks.devices_with_noise(devices, "xladder", segments):
        raise SimulationError("the ladder's rppd segments make no noise in .noise")

    counts = model.count(parameters, model.REFERENCE_C) * (1 - model.dead_time_share(parameters))
    slope = model.count(parameters, model.REFERENCE_C + 0.5) - model.count(parameters, model.REFERENCE_C - 0.5)
    figures = {}
    for name, low, high in (("band", noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ),
                            ("drift", noise.DRIFT_LOW_HZ, noise.BAND_LOW_HZ)):
        sigma, variances = noise.relative_noise(loop_noise, probe_a, model.WINDOW_S, low, high)
        total = sum(variances.values())
        figures[name] = {"counts": counts * sigma, "c": counts * sigma / slope,
                         "shares": {block: 100 * value / total for block, value in variances.items()}}
    for block in ("xelement", "xota", "xladder"):
        if not figures["band"]["shares"].get(block, 0) > 0:
            raise SimulationError(f"{block} makes no noise in .noise")
    return figures


def trim_figures(run_dir, parameters, spread):
    """Trim the nominal model and its mismatch draws, and print what they give.

    A refused trim leaves its figures out, so that the rows that need them fail
    while the others are still judged.
    """
    try:
        result, rows = model.trimmed_transfer(parameters)
    except trim.TrimError as error:
        print(f"the trim refused the nominal model: {error}", flush=True)
        return
    trim.write_atomic(run_dir / "model_transfer.csv", model.transfer_csv(result, rows))

    # The nominal model keeps the element's straight line only, so this leaves out its curvature
    # Add the reference drifts that the datasheet's vref limits allow
    linear = model.reference_residual_c(parameters, alpha_per_k=REFERENCE_ALPHA_PER_K)
    parabola = model.reference_residual_c(parameters, beta_per_k2=model.box_parabola(REFERENCE_BOX),
                                          peak_c=REFERENCE_PEAK_C)
    print(f"vref_linear_residual_c = {linear:.4f}")
    print(f"vref_parabola_residual_c = {parabola:.4f}")
    print(f"model_slope_code = {result.slope_code}")
    print(f"model_offset = {result.offset}")
    print(f"residual_model_c = {abs(model.worst_error_c(rows)):.4f}")

    print(f"Monte Carlo of the model, {mismatch.DRAWS} draws, seed {mismatch.SEED}", flush=True)
    draws = mismatch.monte_carlo(parameters, spread)
    try:
        spread_summary = mismatch.summary(draws)
    except ValueError as error:
        print(f"no Monte Carlo figures: {error}", flush=True)
        return
    print(f"mc_draws = {len(draws)}")
    print(f"mc_refused_draws = {spread_summary['refused']}")
    print(f"mc_code_min = {spread_summary['code_min']}")
    print(f"mc_code_max = {spread_summary['code_max']}")

    # A draw that the trim refuses has no residual, so the worst is printed only when none is
    if spread_summary["refused"]:
        first = next(draw.refused for draw in draws if draw.refused)
        print(f"the trim refused {spread_summary['refused']} of {len(draws)} draws, the first with: {first}",
              flush=True)
        tag = "mc_trimmed_residual"
    else:
        tag = "mc_residual"
    print(f"{tag}_c = {spread_summary['worst_c']:.4f}")
    print(f"{tag}_mean_c = {spread_summary['mean_c']:.4f}")
    print(f"{tag}_sigma_c = {spread_summary['sigma_c']:.4f}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = HEADER.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    subcircuits = mismatch.read_subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    replica = replica_lines(subcircuits)
    print(f"count model at {corner}, {vdd:g} V", flush=True)

    # Take the model's figures from block simulations
    element, element_extras = element_block(run_dir, header, replica)
    loop, gm_over_id, loop_noise, loop_extras = loop_block(run_dir, subcircuits)
    placeholder = {"current_gain_hz_per_a": 1.0, "delay_s": 0.0, "delay_tc_per_k": 0.0}
    loop_parameters = model.Parameters(**element, **loop, **placeholder)
    oscillator, timings = oscillator_block(run_dir, header, replica, loop_parameters, element_extras["ielem"], vdd)
    parameters = dataclasses.replace(loop_parameters, **oscillator)
    parameters.save(run_dir / "parameters.json")

    # Convert once on transistors at 27 C and code 32
    print("whole-circuit conversion at 27 C, code 32", flush=True)
    deck = write_deck(run_dir, "conversion.sp", trim_bench.DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    with Session(deck, run_dir, run_dir / "conversion.log") as session:
        converter = trim_bench.Converter(session, run_dir)
        transistor_count = converter.count(model.REFERENCE_CODE, model.REFERENCE_C, vdd)
    model_count = model.count(parameters, model.REFERENCE_C)
    error_pct = 100 * (model_count - transistor_count) / transistor_count

    noise_figures = noise_estimate(loop_noise, subcircuits, parameters, loop_extras["probe_a"])
    spread, parts = mismatch.spread_from_netlist(subcircuits, gm_over_id, REFERENCE_V)

    # Print the parameters, then the figures
    for name, value in dataclasses.asdict(parameters).items():
        print(f"{name} = {value:.6e}")
    print(f"vsense_block_27c_mv = {element_extras['vsense_block_27c_mv']:.4f}")
    print(f"vsense_loop_27c_mv = {loop_extras['vsense_loop_27c_mv']:.4f}")
    print(f"element_share_of_loop = {element_extras['element_share_of_loop']:.4f}")
    print(f"element_feed_passes = {element_extras['feed_passes']}")
    for temp_c, timing in timings.items():
        tag = f"{'m' if temp_c < 0 else ''}{abs(temp_c):g}c"
        print(f"dead_time_{tag}_ns = {1e9 * timing['dead_s']:.4f}")
        print(f"current_gain_{tag}_hz_per_a = {timing['current_gain_hz_per_a']:.6e}")
    reference = timings[model.REFERENCE_C]
    print(f"dead_time_pct = {100 * reference['dead_s'] / reference['period_s']:.4f}")
    print(f"transistor_count = {transistor_count:.3f}")
    print(f"model_count = {model_count:.3f}")
    print(f"count_error_signed_pct = {error_pct:.4f}")
    print(f"count_error_pct = {abs(error_pct):.4f}")

    # Print the count noise, an estimate from .noise of the loop at 27 C, not from a transient
    band = noise_figures["band"]
    drift = noise_figures["drift"]
    print(f"count_noise_counts = {band['counts']:.4f}")
    print(f"count_noise_c = {band['c']:.5f}")
    for block, share in sorted(band["shares"].items()):
        print(f"{block[1:] if block.startswith('x') else block}_noise_share_pct = {share:.3f}")
    print(f"drift_noise_counts = {drift['counts']:.4f}")
    print(f"drift_noise_c = {drift['c']:.5f}")
    print(f"count noise estimate from .noise, {noise.BAND_LOW_HZ:g} to {noise.BAND_HIGH_HZ:g} Hz, "
          f"{band['counts']:.2f} counts rms, {band['c']:.3f} C rms; drift estimate from "
          f"{noise.DRIFT_LOW_HZ:g} to {noise.BAND_LOW_HZ:g} Hz, {drift['counts']:.2f} counts rms", flush=True)

    for name, value in parts.items():
        print(f"mismatch_{name} = {value:.4e}")
    trim_figures(run_dir, parameters, spread)

    print(f"conversion_cpu_s = {max(converter.cpu_s):.1f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, model.ModelError, mismatch.NetlistError, trim.TrimError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
