#!/usr/bin/env python3
"""Trim search bench"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibtherm import blocks, noise, trim  # noqa: E402
from hibtherm.measure import (  # noqa: E402
    SimulationError,
    TransientStall,
    count_from_edges,
    period_drift,
    read_waveform,
    parse_figures,
    resolution_c,
    rising_edges,
    worst_error,
)
from hibtherm.session import Session  # noqa: E402

RESIDUAL_TEMPS_C = (-40.0, -10.0, 30.0, 60.0, 90.0, 110.0)
SUPPLIES_V = (1.08, 1.2, 1.32)
TRIM_SUPPLY_V = 1.2
SHIFT_TEMP_C = 27.0
MID_CODE = 32
SWEEP_TEMPS_C = (-40.0, -25.0, -10.0, 5.0, 20.0, 30.0, 45.0, 60.0, 75.0, 90.0, 110.0)
WINDOW_S = 4096e-6
NOISE_SIGMAS = 3.0

# Edges skipped and counted
SKIP_EDGES = 1
PERIODS = 20
MAX_DRIFT = 1e-4
MAX_STEP = "10n"
RETRY_STEPS = ("9n", "7n")

# First guess of the period at 27 C and code 32
NOMINAL_PERIOD_S = 0.48e-6
FIRST_MARGIN = 1.2
PERIOD_MARGIN = 1.04

# Shape of the count for the period guess: about R_tap^-1.17 over the codes, and
# straight in temperature with its zero near -311 C
CODE_POWER = 1.17
COUNT_ZERO_K = -38.0

DECK = """\
* hibtherm conversion point
.include {header}
.include {netlist}
.include {root}/spice/relax_osc.sp
.include {root}/spice/hibtherm_analog.sp

.param code=32

* supply and enable
* en is driven with no resistance, because through 100 Ohm it was the node on which
* conversions with the extracted oscillator stopped on "timestep too small".
Vdd vdda 0 {{vdd}}
Ven en 0 {{vdd}}

* bench reference through its source impedance
* The 10 pF keeps the comparator's kick off vref. With 2 pF, one mismatch sample
* stopped at -40 C on "timestep too small" at node vref.
Vref vref_drive 0 0.5
Rref vref_drive vref 10k
Cref vref 0 10p

* slope code
Vs0 s0_drive 0 {{vdd*(code-2*floor(code/2))}}
Vs1 s1_drive 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vs2 s2_drive 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
Vs3 s3_drive 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
Vs4 s4_drive 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
Vs5 s5_drive 0 {{vdd*(floor(code/32)-2*floor(code/64))}}
Rs0 s0_drive s0 1k
Rs1 s1_drive s1 1k
Rs2 s2_drive s2 1k
Rs3 s3_drive s3 1k
Rs4 s4_drive s4 1k
Rs5 s5_drive s5 1k

Xsensor vdda 0 en vref s0 s1 s2 s3 s4 s5 osc_out hibtherm_analog
Cpin osc_out 0 10f

* Hold the local truncation error to its plain estimate. With the default
* trtol of 7, conversions stopped on a comparator trip with "timestep too
* small" in about one run of ten.
.options trtol=1

* Give every node 1 TOhm to ground, as the loop bench does. Without it, operating
* points of mismatch samples at -40 C failed every stepping method and needed the
* transient fallback. It adds 0.5 pA to the 1 uA that charges the capacitor.
.options rshunt=1e12

* Start the timing capacitor empty with the reset released. The operating
* point alone would hold the oscillator at its balanced DC point.
.ic v(xsensor.iosc)=0
.end
"""

_CPU = re.compile(r"transient analysis time\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def scale(code, temp_c):
    """Period relative to code 32 at 27 C."""
    ladder = (trim.LADDER_BASE + trim.LADDER_STEP * code) / (trim.LADDER_BASE + trim.LADDER_STEP * MID_CODE)
    kelvin = (trim.KELVIN + 27.0 - COUNT_ZERO_K) / (trim.KELVIN + temp_c - COUNT_ZERO_K)
    return ladder**CODE_POWER * kelvin


class Converter:
    """Conversions of one sample in one ngspice session."""

    def __init__(self, session, run_dir):
        self.session = session
        self.wave = run_dir / "osc_out.txt"
        self.period_s = NOMINAL_PERIOD_S
        self.margin = FIRST_MARGIN
        self.retries = 0
        self.cpu_s = []
        self.options = ""

    def count(self, code, temp_c, vdd):
        """Count in the 4096-cycle window at one code, temperature and supply."""
        # Stop just past the last counted edge, and run again longer only on a miss
        guess = self.period_s * self.margin * scale(code, temp_c)
        span = SKIP_EDGES + PERIODS + 1.5
        for stop in (guess * span, 1.5 * guess * span):
            edges = self._edges_retrying_stalls(code, temp_c, vdd, stop)
            if len(edges) > SKIP_EDGES + PERIODS:
                break
        else:
            raise SimulationError(f"{len(edges)} oscillator edges at code {code}, {temp_c:g} C, {vdd:g} V")

        counted = edges[SKIP_EDGES:SKIP_EDGES + PERIODS + 1]
        drift = period_drift(counted)
        if abs(drift) > MAX_DRIFT:
            raise SimulationError(
                f"period moved {100 * drift:.4f} % over the counted periods at code {code}, {temp_c:g} C, {vdd:g} V"
            )
        self.period_s = (counted[-1] - counted[0]) / PERIODS / scale(code, temp_c)
        self.margin = PERIOD_MARGIN
        return count_from_edges(counted[0], counted[-1], PERIODS)

    def _edges_retrying_stalls(self, code, temp_c, vdd, stop):
        """Edges of one transient, run again at each of RETRY_STEPS while it stalls.

        A transient can stop on "timestep too small" at a comparator trip, at a
        point that moves with any change to the circuit or the draw. The same
        conversion at another maximum step runs past it, and the period agrees
        within 0.01 % from 0.5 to 10 ns, so the count is kept. A stall at the last step fails.
        """
        for step in (MAX_STEP,) + RETRY_STEPS:
            # reset restores the deck's options, so set the temperature after it
            self.session.command(
                f"alterparam code={code}\nalterparam vdd={vdd}\nreset\noption temp={temp_c} {self.options}"
            )
            try:
                return self._edges(stop, vdd, step)
            except TransientStall:
                if step == RETRY_STEPS[-1]:
                    raise
                self.session.command("destroy all")
                print(f"conversion at code {code}, {temp_c:g} C, {vdd:g} V stalled at a {step} maximum step, "
                      "run again at the next", flush=True)
                self.retries += 1

    def _edges(self, stop, vdd, step):
        lines = self.session.command(
            "save osc_out\n"
            f"tran 1n {stop:.4e} 0 {step}\n"
            "rusage trantime\n"
            f"wrdata {self.wave} v(osc_out)\n"
            "destroy all"
        )
        for line in lines:
            match = _CPU.search(line)
            if match:
                self.cpu_s.append(float(match.group(1)))
        return rising_edges(*read_waveform(self.wave), vdd / 2)


def loop_noise(run_dir, code, temp_c):
    """Relative noise of the oscillator leg's current in one window and in the tester's averaged window."""
    deck = run_dir / "loop_noise.sp"
    deck.write_text(noise.loop_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], code))
    raw = run_dir / "loop_noise.raw"
    with Session(deck, run_dir, run_dir / "loop_noise.log") as session:
        output = session.command(f"option temp={temp_c}\nop\nlet probe_a = i(vprobe)\nprint probe_a")
        session.command(noise.noise_command(raw))
    probe_a = parse_figures(output, ["probe_a"])["probe_a"]
    spectrum = blocks.read_ascii_raw(raw)
    single, _ = noise.relative_noise(spectrum, probe_a, WINDOW_S)
    averaged, _ = noise.relative_noise(spectrum, probe_a, WINDOW_S * trim.CONVERSIONS_PER_CODE)
    return single, averaged


def trimmed_reading(count, offset, curved=True):
    result = round(count) + offset
    return trim.temperature_c(result) if curved else trim.linear_reading_c(result)


def label(temp_c, vdd):
    sign = "m" if temp_c < 0 else ""
    return f"{sign}{abs(temp_c):g}c_{vdd:g}v".replace(".", "v")


def convergence(deck, run_dir):
    """Counts at the mid code at two tolerances."""
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    counts = {}
    with Session(deck, run_dir, run_dir / "ngspice.log") as session:
        converter = Converter(session, run_dir)
        for reltol in ("1e-4", "1e-5"):
            converter.options = f"reltol={reltol}"
            counts[reltol] = converter.count(MID_CODE, temp_c, vdd)
            print(f"reltol {reltol}: {counts[reltol]:.3f} counts", flush=True)
    print(f"count_reltol_1e4 = {counts['1e-4']:.3f}")
    print(f"count_reltol_1e5 = {counts['1e-5']:.3f}")
    print(f"count_shift = {abs(counts['1e-5'] - counts['1e-4']):.3f}")
    print(f"conversion_cpu_s = {max(converter.cpu_s):.1f}")
    return 0


def curvature_sweep(deck, run_dir):
    """Counts at the mid code over temperature at 1.2 V, and the curvature constant they give."""
    counts = {}
    with Session(deck, run_dir, run_dir / "ngspice.log") as session:
        converter = Converter(session, run_dir)
        for temp_c in SWEEP_TEMPS_C:
            counts[temp_c] = converter.count(MID_CODE, temp_c, TRIM_SUPPLY_V)
            print(f"{temp_c:g} C: {counts[temp_c]:.2f} counts", flush=True)

    # fit kappa to the straight-line readings
    low, high = trim.INSERTIONS_C
    slope = (counts[high] - counts[low]) / (high - low)
    numerator = 0.0
    denominator = 0.0
    for temp_c, count in counts.items():
        linear = low + (count - counts[low]) / slope
        shape = (linear - low) * (linear - high)
        numerator += (temp_c - linear) * shape
        denominator += shape * shape
        print(f"count_{label(temp_c, TRIM_SUPPLY_V)} = {count:.2f}")
    kappa = numerator / denominator
    worst = max(abs(temp_c - (linear + kappa * (linear - low) * (linear - high)))
                for temp_c, count in counts.items()
                for linear in [low + (count - counts[low]) / slope])
    print(f"slope_mid_code = {slope:.4f}")
    print(f"kappa_per_k = {kappa:.4e}")
    print(f"kappa_fit_error_c = {worst:.4f}")
    print(f"conversion_cpu_s = {max(converter.cpu_s):.1f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true", help="trim one mismatch sample at 1.2 V only")
    parser.add_argument("--sweep", action="store_true",
                        help="convert at the mid code over temperature and fit the curvature constant")
    parser.add_argument("--convergence", action="store_true",
                        help="convert once at reltol 1e-4 and once at 1e-5 at the corner's own point")
    args = parser.parse_args()

    run_dir = Path(os.environ["SIGNOFF_DIR"])
    deck = run_dir / "conversion.sp"
    deck.write_text(
        DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    )
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    supplies = (TRIM_SUPPLY_V,) if args.mismatch else SUPPLIES_V
    print(f"trim search at {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

    if args.convergence:
        return convergence(deck, run_dir)
    if args.sweep:
        return curvature_sweep(deck, run_dir)

    with Session(deck, run_dir, run_dir / "ngspice.log") as session:
        converter = Converter(session, run_dir)

        # take insertion counts
        rows = []
        for temp_c in trim.INSERTIONS_C:
            for code in trim.TRIM_CODES:
                count = converter.count(code, temp_c, TRIM_SUPPLY_V)
                print(f"insertion {temp_c:g} C, code {code}: {count:.2f} counts", flush=True)
                rows.append((temp_c, code, round(count)))
        result = trim.solve_trim(rows)
        print(f"chosen slope code {result.slope_code}, offset {result.offset}", flush=True)

        # read back at the trimmed code
        # A mismatch sample takes its 30 and 90 C counts from the prediction, which the
        # corner runs check against conversions at the chosen code.
        readback_temps = RESIDUAL_TEMPS_C
        if args.mismatch:
            readback_temps = tuple(temp_c for temp_c in RESIDUAL_TEMPS_C if temp_c not in trim.INSERTIONS_C)
        counts = {}
        for vdd in supplies:
            for temp_c in readback_temps:
                counts[temp_c, vdd] = converter.count(result.slope_code, temp_c, vdd)
                print(f"{temp_c:g} C, {vdd:g} V: {counts[temp_c, vdd]:.2f} counts", flush=True)
        if not args.mismatch:
            for vdd in (SUPPLIES_V[0], SUPPLIES_V[-1]):
                counts[SHIFT_TEMP_C, vdd] = converter.count(result.slope_code, SHIFT_TEMP_C, vdd)
                print(f"{SHIFT_TEMP_C:g} C, {vdd:g} V: {counts[SHIFT_TEMP_C, vdd]:.2f} counts", flush=True)

    # compare the insertions with the prediction
    predict = trim.predictor(trim.collect_counts(rows))
    if args.mismatch:
        for temp_c in trim.INSERTIONS_C:
            counts[temp_c, TRIM_SUPPLY_V] = predict(result.slope_code, temp_c)
    else:
        misses = []
        for temp_c in trim.INSERTIONS_C:
            miss = counts[temp_c, TRIM_SUPPLY_V] - predict(result.slope_code, temp_c)
            misses.append(miss)
            print(f"prediction_miss_{label(temp_c, TRIM_SUPPLY_V)} = {miss:.2f}")
        print(f"prediction_miss_max = {max(abs(miss) for miss in misses):.2f}")

    # judge the readings
    errors = {}
    straight = {}
    for (temp_c, vdd), count in counts.items():
        if temp_c == SHIFT_TEMP_C:
            continue
        print(f"count_{label(temp_c, vdd)} = {count:.2f}")
        errors[temp_c, vdd] = trimmed_reading(count, result.offset) - temp_c
        straight[temp_c, vdd] = trimmed_reading(count, result.offset, curved=False) - temp_c
        print(f"error_{label(temp_c, vdd)} = {errors[temp_c, vdd]:.4f}")
    print(f"slope_code = {result.slope_code}")
    print(f"offset = {result.offset}")
    print(f"conversion_cpu_s = {max(converter.cpu_s):.1f}")
    print(f"stalled_conversions = {converter.retries}")
    print(f"residual_c = {abs(worst_error(errors.values())):.4f}")
    print(f"residual_straight_c = {abs(worst_error(straight.values())):.4f}")
    if not args.mismatch:
        shift = trimmed_reading(counts[SHIFT_TEMP_C, SUPPLIES_V[-1]], result.offset) - trimmed_reading(
            counts[SHIFT_TEMP_C, SUPPLIES_V[0]], result.offset
        )
        print(f"supply_shift_c = {abs(shift):.4f}")
        worst_step = max(
            resolution_c([(temp_c, counts[temp_c, vdd]) for temp_c in RESIDUAL_TEMPS_C]) for vdd in supplies
        )
        print(f"resolution_c = {worst_step:.5f}")
        noise_figures(run_dir, result, counts, errors)
    return 0


def noise_figures(run_dir, result, counts, errors):
    """Trimmed error with three sigma of the noise that the insertions and the reading carry.

    The noise is an estimate from .noise of the closed loop at the chosen code and
    the corner's temperature. A count N carries N times the relative noise of the
    oscillator leg's current, which takes the whole period as charging time and so
    overstates the noise by the dead time's share.
    """
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    print(f"loop noise at code {result.slope_code}, {temp_c:g} C", flush=True)
    single, averaged = loop_noise(run_dir, result.slope_code, temp_c)

    low, high = trim.INSERTIONS_C
    slope = (counts[high, TRIM_SUPPLY_V] - counts[low, TRIM_SUPPLY_V]) / (high - low)
    insertion = {temp: averaged * counts[temp, TRIM_SUPPLY_V] / slope for temp in trim.INSERTIONS_C}
    carried = {key: noise.carried_sigma_c(key[0], insertion, single * counts[key] / slope) for key in errors}
    reference = counts[low, TRIM_SUPPLY_V]
    print(f"noise figures below are estimates from .noise of the closed loop at code {result.slope_code}, "
          f"{noise.BAND_LOW_HZ:g} to {noise.BAND_HIGH_HZ:g} Hz, not from transients", flush=True)
    print(f"count_noise_counts = {single * reference:.4f}")
    print(f"count_noise_averaged_counts = {averaged * reference:.4f}")
    print(f"conversions_per_code = {trim.CONVERSIONS_PER_CODE}")
    for (temp_c, vdd), sigma in sorted(carried.items()):
        print(f"noise_carried_{label(temp_c, vdd)} = {sigma:.4f}")
    print(f"noise_carried_max_c = {max(carried.values()):.4f}")
    print(f"noise_residual_c = {noise.noise_residual_c(errors, carried, NOISE_SIGMAS):.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, trim.TrimError, KeyError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
