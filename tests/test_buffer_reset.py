"""Reset stretch measurement of the level buffer bench"""

from pathlib import Path

import pytest
from stub_deck import run_stub

DECK = Path(__file__).resolve().parents[1] / "benches" / "buffer_reset.sp"

# The in pulse of the bench, released through vdd/4 at 250.3 ns on its second period
IN_PULSE = "pulse(0 0.6 20n 0.2n 0.2n 30n 200n)"


def run_with_outb(directory, outb_source):
    """Run the bench's measurement on ideal in and outb waveforms in place of the buffer."""
    text = DECK.read_text()
    stub = [
        text.splitlines()[0],
        ".param vdd=1.2",
        "Vdd vdda 0 {vdd}",
        ".csparam vdd={vdd}",
        f"Vin in 0 {IN_PULSE}",
        f"Voutb outb 0 {outb_source}",
        "Vout out 0 0",
    ]
    return run_stub(directory, "\n".join(stub) + "\n" + text[text.index(".control"):])


# known answer
def test_stretch_from_release_to_outb_fall(tmp_path):
    # outb falls through 0.6 V at 254.6 ns, 4.3 ns after in passes 0.3 V
    assert run_with_outb(tmp_path, "pulse(0 1.2 21n 0.2n 0.2n 33.3n 200n)")["stretch_ns"] == pytest.approx(4.3, abs=0.05)


# swapped order
def test_outb_before_release_reads_negative(tmp_path):
    assert run_with_outb(tmp_path, "pulse(0 1.2 21n 0.2n 0.2n 25n 200n)")["stretch_ns"] == pytest.approx(-4.0, abs=0.05)


# missing input
def test_outb_that_never_falls_gives_no_figure(tmp_path):
    assert "stretch_ns" not in run_with_outb(tmp_path, "pwl(0 0 21n 0 21.2n 1.2)")


def test_flat_outb_gives_no_figure(tmp_path):
    assert "stretch_ns" not in run_with_outb(tmp_path, "0")
