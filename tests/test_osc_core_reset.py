"""Reset discharge measurement of the timing capacitor bench"""

from pathlib import Path

import pytest
from stub_deck import run_stub

DECK = Path(__file__).resolve().parents[1] / "benches" / "osc_core_reset.sp"
DUT = "Xdut 0 cap rst osc_core"


def run_with_cap(directory, cap_source):
    """Run the bench with an ideal capacitor waveform in place of osc_core."""
    text = DECK.read_text().replace("{vdd}", "1.2")
    assert DUT in text
    return run_stub(directory, text.replace(DUT, f"Vcap cap 0 {cap_source}"))


# known answer
def test_discharge_from_rst_edge_to_one_millivolt(tmp_path):
    # rst passes 0.6 V at 2.05 ns, cap falls through 1 mV at 4.996 ns
    figures = run_with_cap(tmp_path, "pwl(0 0.505 3n 0.505 5n 0)")
    assert figures["discharge_ns"] == pytest.approx(2.946, abs=0.01)
    assert figures["residual_mv"] == pytest.approx(0.0, abs=1e-6)


# swapped order
def test_cap_falling_before_rst_reads_negative(tmp_path):
    assert run_with_cap(tmp_path, "pwl(0 0.505 0.5n 0.505 1.5n 0)")["discharge_ns"] < 0


# missing input
def test_cap_that_never_discharges_gives_no_figure(tmp_path):
    assert "discharge_ns" not in run_with_cap(tmp_path, "0.505")
