"""Sensor bench reading"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from hibtherm.trim import KAPPA, load_typical

ROOT = Path(__file__).resolve().parents[1]


def run_post(directory, code=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    environment.pop("SIGNOFF_CODE", None)
    if code is not None:
        environment["SIGNOFF_CODE"] = str(code)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reading.py")],
                          env=environment, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def log_for(full_count, raw_count=64):
    """A run log whose oscillator gives full_count in the 4096-cycle window."""
    scale = 4096 / 32
    return f"raw_count = {raw_count}\ncount = {raw_count * scale}\nf_window = {full_count / scale}\n"


def test_trimmed_reading_at_the_typical_code(tmp_path):
    typical = load_typical()

    # 2000 trimmed counts read 30 C, where the curvature term is zero
    (tmp_path / "run.log").write_text(log_for(2000 - typical.offset))
    result = run_post(tmp_path, typical.slope_code)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["trimmed_reading_c"] == pytest.approx(30.0)
    assert found["slope_code"] == typical.slope_code
    assert found["offset"] == typical.offset


def test_trimmed_reading_off_the_insertions(tmp_path):
    typical = load_typical()
    (tmp_path / "run.log").write_text(log_for(3750 - typical.offset))
    result = run_post(tmp_path, f"{typical.slope_code}.0")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["trimmed_reading_c"] == pytest.approx(100 + 700 * KAPPA, abs=0.01)


def test_counter_reading_keeps_the_short_window_step(tmp_path):
    typical = load_typical()
    raw_count = round((2000 - typical.offset) / 128) + 1
    (tmp_path / "run.log").write_text(log_for(2000 - typical.offset, raw_count=raw_count))
    found = figures(run_post(tmp_path, typical.slope_code).stdout)
    assert found["counter_reading_c"] != pytest.approx(found["trimmed_reading_c"], abs=0.5)


def test_no_trimmed_reading_at_the_mid_code(tmp_path):
    (tmp_path / "run.log").write_text(log_for(8000))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {}
    assert "no trimmed reading" in result.stdout


@pytest.mark.parametrize("text", ["raw_count = 80\n", "raw_count = 80\ncount = nan\nf_window = 80\n",
                                  "raw_count = 0\ncount = 0\nf_window = 70\n", ""])
def test_missing_or_garbled_count_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    result = run_post(tmp_path, load_typical().slope_code)
    assert result.returncode == 1
    assert figures(result.stdout) == {}
    assert "sensor reading failed" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "sensor reading failed" in result.stderr
