"""Reset discharge measurement of the timing capacitor bench"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "osc_core_reset.sp"
FIGURE = re.compile(r"^\s*(discharge_ns|residual_mv)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def run_stub(directory, cap_source):
    """Run the bench with an ideal capacitor waveform in place of osc_core."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = DECK.read_text().replace("{vdd}", "1.2")
    assert "Xdut 0 cap rst osc_core" in text
    text = text.replace("Xdut 0 cap rst osc_core", f"Vcap cap 0 {cap_source}")
    deck = directory / "stub.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=directory, capture_output=True, text=True, timeout=120)
    figures = {match[1]: float(match[2]) for line in result.stdout.splitlines() if (match := FIGURE.match(line))}
    print(f"stub cap {cap_source}: {figures}")
    return figures


# known answer
def test_discharge_from_rst_edge_to_one_millivolt(tmp_path):
    # rst passes 0.6 V at 2.05 ns, cap falls through 1 mV at 4.996 ns
    figures = run_stub(tmp_path, "pwl(0 0.505 3n 0.505 5n 0)")
    assert figures["discharge_ns"] == pytest.approx(2.946, abs=0.01)
    assert figures["residual_mv"] == pytest.approx(0.0, abs=1e-6)


# swapped order
def test_cap_falling_before_rst_reads_negative(tmp_path):
    figures = run_stub(tmp_path, "pwl(0 0.505 0.5n 0.505 1.5n 0)")
    assert figures["discharge_ns"] < 0


# missing input
def test_cap_that_never_discharges_gives_no_figure(tmp_path):
    assert "discharge_ns" not in run_stub(tmp_path, "0.505")
