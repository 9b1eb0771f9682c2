"""Counter in ngspice through d_cosim"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "counter_cosim.sp"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return path


@pytest.fixture(scope="module")
def counter_build():
    require("iverilog")
    subprocess.run(["make", "-C", str(ROOT), "rtl"], check=True, capture_output=True)
    vvp = ROOT / "build" / "rtl" / "hibtherm_counter_w32.vvp"
    assert vvp.is_file()
    return vvp


def run_deck(directory, trim_offset, en_level=1):
    ngspice = require("ngspice")

    # Stand in for signoff's header and its copy of the vvp file
    # ngspice lowercases the .model line, so the path must hold no capitals.
    lines = DECK.read_text().splitlines()
    text = "\n".join(lines[:1] + [".param vdd=1.2"] + lines[1:]) + "\n"
    shutil.copy(ROOT / "build" / "rtl" / "hibtherm_counter_w32.vvp", directory / "counter.vvp")
    text, copied = re.subn(r'sim_args=\["\$ROOT/build/rtl/hibtherm_counter_w32\.vvp"\]', 'sim_args=["./counter.vvp"]', text)
    assert copied == 1
    text, replaced = re.subn(r"^\.param trim_offset=\S+$", f".param trim_offset={trim_offset}",
                             text, flags=re.MULTILINE)
    assert replaced == 1
    text, replaced = re.subn(r"^\.param en_level=\S+$", f".param en_level={en_level}",
                             text, flags=re.MULTILINE)
    assert replaced == 1
    deck = directory / "run.sp"
    deck.write_text(text)

    # Run and collect figures
    result = subprocess.run([ngspice, "-b", deck.name], cwd=directory,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE), log
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("count", "expected", "count_error", "done_level", "result_error_level"):
        assert name in figures, f"{name} missing from the run\n{log}"
    return figures


def test_count_matches_window(counter_build, tmp_path):
    figures = run_deck(tmp_path, 0)

    assert figures["done_level"] == 1
    assert figures["result_error_level"] == 0
    assert 60 < figures["expected"] < 75
    assert abs(figures["count_error"]) <= 1


def test_count_starts_from_offset(counter_build, tmp_path):
    offset = -100
    figures = run_deck(tmp_path, offset)

    # Compare modulo 2^16 because the preset is two's complement
    assert figures["done_level"] == 1
    assert figures["result_error_level"] == 0
    raw = (figures["count"] - offset) % 65536
    assert abs(raw - figures["expected"]) <= 1
    assert figures["count"] > 32768


def test_enable_low_ends_with_error(counter_build, tmp_path):
    figures = run_deck(tmp_path, 0, en_level=0)

    assert figures["done_level"] == 1
    assert figures["result_error_level"] == 1
    assert figures["count"] == 0
