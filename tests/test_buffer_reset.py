"""Reset stretch measurement of the level buffer bench"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "buffer_reset.sp"
FIGURE = re.compile(r"^\s*stretch_ns\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)

# The in pulse of the bench, released through vdd/4 at 250.3 ns on its second period
IN_PULSE = "pulse(0 0.6 20n 0.2n 0.2n 30n 200n)"


def run_stub(directory, outb_source):
    """Run the bench's measurement on ideal in and outb waveforms in place of the buffer."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = DECK.read_text()
    start = text.index(".control")
    stub = [
        text.splitlines()[0],
        ".param vdd=1.2",
        "Vdd vdda 0 {vdd}",
        ".csparam vdd={vdd}",
        f"Vin in 0 {IN_PULSE}",
        f"Voutb outb 0 {outb_source}",
        "Vout out 0 0",
    ]
    deck = directory / "stub.sp"
    deck.write_text("\n".join(stub) + "\n" + text[start:])
    result = subprocess.run([ngspice, "-b", deck.name], cwd=directory, capture_output=True, text=True,
                            timeout=120)
    figures = [float(match.group(1)) for line in result.stdout.splitlines() if (match := FIGURE.match(line))]
    print(f"stub outb {outb_source}: stretch_ns {figures}")
    return figures


# known answer
def test_stretch_from_release_to_outb_fall(tmp_path):
    # outb falls through 0.6 V at 254.6 ns, 4.3 ns after in passes 0.3 V
    figures = run_stub(tmp_path, "pulse(0 1.2 21n 0.2n 0.2n 33.3n 200n)")
    assert figures == [pytest.approx(4.3, abs=0.05)]


# swapped order
def test_outb_before_release_reads_negative(tmp_path):
    figures = run_stub(tmp_path, "pulse(0 1.2 21n 0.2n 0.2n 25n 200n)")
    assert len(figures) == 1 and figures[0] == pytest.approx(-4.0, abs=0.05)


# missing input
def test_outb_that_never_falls_gives_no_figure(tmp_path):
    assert run_stub(tmp_path, "pwl(0 0 21n 0 21.2n 1.2)") == []


def test_flat_outb_gives_no_figure(tmp_path):
    assert run_stub(tmp_path, "0") == []
