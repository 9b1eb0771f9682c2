#!/usr/bin/env python3
"""Trim search bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hibtherm import trim  # noqa: E402
from hibtherm.measure import SimulationError, count_from_edges, parse_figures, resolution_c, worst_error  # noqa: E402
from hibtherm.session import Session  # noqa: E402

RESIDUAL_TEMPS_C = (-40.0, -10.0, 30.0, 60.0, 90.0, 110.0)
SUPPLIES_V = (1.08, 1.2, 1.32)
TRIM_SUPPLY_V = 1.2
SHIFT_TEMP_C = 27.0

# Edges counted after the loop has settled
SETTLE_S = 14e-6
PERIODS = 20
STOP_S = 27e-6

DECK = """\
* hibtherm conversion point
.include {header}
.include {netlist}
.include {root}/spice/relax_osc.sp
.include {root}/spice/hibtherm_analog.sp

.param code=32
.param enable_delay=0.5u

* supply and enable
Vdd vdda 0 pwl(0 0 0.5u {{vdd}})
Ren en_drive en 1k
Ven en_drive 0 pwl(0 0 {{enable_delay}} 0 {{enable_delay+5n}} {{vdd}})
Cen en 0 20f

* bench reference through its source impedance
Vref vref_drive 0 0.5
Rref vref_drive vref 10k
Cref vref 0 2p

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
.end
"""


def measure(session, code, temp_c, vdd):
    """Run one transient and return the count in the 4096-cycle window."""
    session.command(f"alterparam code={code}\nalterparam vdd={vdd}\nreset\noption temp={temp_c}")
    threshold = vdd / 2
    lines = session.command(
        "save osc_out\n"
        f"tran 1n {STOP_S} 0 2n\n"
        "let t_first=-1\nlet t_last=-1\n"
        f"meas tran t_first when v(osc_out)={threshold} rise=1 td={SETTLE_S}\n"
        f"meas tran t_last when v(osc_out)={threshold} rise={PERIODS + 1} td={SETTLE_S}\n"
        "print t_first t_last"
    )
    times = parse_figures(lines, ["t_first", "t_last"])
    if times["t_first"] < SETTLE_S or times["t_last"] < 0:
        raise SimulationError(f"too few oscillator edges at code {code}, {temp_c} C, {vdd} V")
    session.command("destroy all")
    return count_from_edges(times["t_first"], times["t_last"], PERIODS)


def trimmed_reading(count, offset, curved=True):
    result = round(count) + offset
    return trim.temperature_c(result) if curved else trim.linear_reading_c(result)


def label(temp_c, vdd):
    sign = "m" if temp_c < 0 else ""
    return f"{sign}{abs(temp_c):g}c_{vdd:g}v".replace(".", "v")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true", help="trim one mismatch sample at 1.2 V only")
    args = parser.parse_args()

    run_dir = Path(os.environ["SIGNOFF_DIR"])
    deck = run_dir / "conversion.sp"
    deck.write_text(
        DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    )
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    supplies = (TRIM_SUPPLY_V,) if args.mismatch else SUPPLIES_V
    print(f"trim search at {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

    with Session(deck, run_dir, run_dir / "ngspice.log") as session:
        # take insertion counts
        rows = []
        for temp_c in trim.INSERTIONS_C:
            for code in trim.TRIM_CODES:
                count = measure(session, code, temp_c, TRIM_SUPPLY_V)
                print(f"insertion {temp_c:g} C, code {code}: {count:.2f} counts", flush=True)
                rows.append((temp_c, code, round(count)))
        result = trim.solve_trim(rows)
        print(f"chosen slope code {result.slope_code}, offset {result.offset}", flush=True)

        # read back at the trimmed code
        counts = {}
        for vdd in supplies:
            for temp_c in RESIDUAL_TEMPS_C:
                counts[temp_c, vdd] = measure(session, result.slope_code, temp_c, vdd)
                print(f"{temp_c:g} C, {vdd:g} V: {counts[temp_c, vdd]:.2f} counts", flush=True)
        if not args.mismatch:
            for vdd in (SUPPLIES_V[0], SUPPLIES_V[-1]):
                counts[SHIFT_TEMP_C, vdd] = measure(session, result.slope_code, SHIFT_TEMP_C, vdd)

    # judge the readings
    errors = {}
    straight = {}
    for (temp_c, vdd), count in counts.items():
        if temp_c == SHIFT_TEMP_C:
            continue
        errors[temp_c, vdd] = trimmed_reading(count, result.offset) - temp_c
        straight[temp_c, vdd] = trimmed_reading(count, result.offset, curved=False) - temp_c
        print(f"error_{label(temp_c, vdd)} = {errors[temp_c, vdd]:.4f}")
    print(f"slope_code = {result.slope_code}")
    print(f"offset = {result.offset}")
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, trim.TrimError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
