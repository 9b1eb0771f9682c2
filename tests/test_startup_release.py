"""Release time measurement of the start-up bench"""

import re
from pathlib import Path

import pytest
from stub_deck import run_stub

DECK = Path(__file__).resolve().parents[1] / "benches" / "startup_release.sp"
DUT = "Xdut vdda 0 en pg top vi_startup"
STUB = """.subckt stub vdda vssa en pg top
Vreleased released 0 {source}
Rpg pg vssa 1meg
.ends stub
Xdut vdda 0 en pg top stub"""


def run_with_release(directory, released_source):
    """Run the bench with an ideal released node in place of vi_startup."""
    text = DECK.read_text().replace("{vdd}", "1.2").replace(".csparam vdd=1.2", ".csparam vdd=1.2\n.param vdd=1.2")
    assert DUT in text
    text = text.replace(DUT, STUB.format(source=released_source))
    return run_stub(directory, re.sub(r"^XMunit .*$", "Runit pg vdda 100k", text, flags=re.M))


# known answer
def test_release_from_en_to_released(tmp_path):
    # en passes 0.6 V near 201.5 ns, released at 3.2015 us
    assert run_with_release(tmp_path, "pwl(0 0 3.2u 0 3.203u 1.2)")["release_us"] == pytest.approx(3.0, abs=0.01)


# swapped order
def test_released_before_en_reads_negative(tmp_path):
    assert run_with_release(tmp_path, "pwl(0 0 100n 0 103n 1.2)")["release_us"] < 0


# missing input
def test_no_release_gives_no_figure(tmp_path):
    assert "release_us" not in run_with_release(tmp_path, "0")
