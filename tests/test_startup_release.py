"""Release time measurement of the start-up bench"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup_release.sp"
FIGURE = re.compile(r"^\s*release_us\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def run_stub(directory, released_source):
    """Run the bench with an ideal released node in place of vi_startup."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = DECK.read_text().replace("{vdd}", "1.2").replace(".csparam vdd=1.2", ".csparam vdd=1.2\n.param vdd=1.2")
    assert "Xdut vdda 0 en pg top vi_startup" in text
    stub = (".subckt stub vdda vssa en pg top\n"
            f"Vreleased released 0 {released_source}\n"
            "Rpg pg vssa 1meg\n.ends stub\n"
            "Xdut vdda 0 en pg top stub")
    text = text.replace("Xdut vdda 0 en pg top vi_startup", stub)
    text = re.sub(r"^XMunit .*$", "Runit pg vdda 100k", text, flags=re.M)
    deck = directory / "stub.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=directory, capture_output=True, text=True, timeout=120)
    figures = [float(match[1]) for line in result.stdout.splitlines() if (match := FIGURE.match(line))]
    print(f"stub released {released_source}: release_us {figures}")
    return figures


# known answer
def test_release_from_en_to_released(tmp_path):
    # en passes 0.6 V near 201.5 ns, released at 3.2015 us
    figures = run_stub(tmp_path, "pwl(0 0 3.2u 0 3.203u 1.2)")
    assert figures == [pytest.approx(3.0, abs=0.01)]


# swapped order
def test_released_before_en_reads_negative(tmp_path):
    figures = run_stub(tmp_path, "pwl(0 0 100n 0 103n 1.2)")
    assert len(figures) == 1 and figures[0] < 0


# missing input
def test_no_release_gives_no_figure(tmp_path):
    assert run_stub(tmp_path, "0") == []
