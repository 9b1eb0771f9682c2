"""Comparator trip-delay deck"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator_trip.sp"
SLOPE_V_PER_S = 1e6
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Stand-in comparators: out follows the input difference with a fixed gain, clipped to the rails
LINEAR = """.subckt comparator vdda vssa inp inn out icmp
Bout out vssa V = max(0, min(v(vdda), {gain}*(v(inp) - v(inn))))
Ricmp icmp vssa 100k
.ends comparator
"""
STUCK = """.subckt comparator vdda vssa inp inn out icmp
Rout out vssa 1k
Ricmp icmp vssa 100k
.ends comparator
"""


def run_deck(directory, cells):
    """Run the deck at tt, 1.2 V and 27 C with the given cells, and return its figures."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise FileNotFoundError(f"no ihp-sg13g2 ngspice models under {pdk_root}")

    # load the kit's compact models as its own .spiceinit does
    osdi = "\n".join(f"osdi '{models / 'osdi' / name}.osdi'" for name in
                     ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    (directory / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    (directory / "cells.spice").write_text(cells)

    # put the corner header where the deck's title line was
    body = DECK.read_text().split("\n", 1)[1]
    header = "\n".join([
        "* comparator trip deck under test",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".option method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
        ".include cells.spice",
    ])
    (directory / "run.sp").write_text(header + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True,
                            text=True, timeout=300, check=False)
    print(f"ngspice ended with {result.returncode}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# known answers
def test_delay_of_a_linear_stand_in(tmp_path):
    figures = run_deck(tmp_path, LINEAR.format(gain=100))
    expected_ns = 1e9 * figures["threshold_v"] / (100 * SLOPE_V_PER_S)
    assert 0.3 < figures["threshold_v"] < 0.9
    assert figures["trip_delay_ns"] == pytest.approx(expected_ns, rel=0.02)


def test_delay_halves_with_twice_the_gain(tmp_path):
    slow = run_deck(tmp_path, LINEAR.format(gain=100))["trip_delay_ns"]
    fast = run_deck(tmp_path, LINEAR.format(gain=200))["trip_delay_ns"]
    assert fast == pytest.approx(slow / 2, rel=0.03)


# inputs that must not give a figure
def test_swapped_inputs_give_no_delay(tmp_path):
    figures = run_deck(tmp_path, LINEAR.format(gain=-100))
    assert "trip_delay_ns" not in figures


def test_output_that_never_rises_gives_no_delay(tmp_path):
    figures = run_deck(tmp_path, STUCK)
    assert "trip_delay_ns" not in figures
