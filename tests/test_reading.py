"""Sensor bench reading"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from hibtherm.trim import KAPPA

ROOT = Path(__file__).resolve().parents[1]


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reading.py")],
                          env=environment, capture_output=True, text=True)


def test_reading_of_known_count(tmp_path):
    (tmp_path / "run.log").write_text("raw_count = 80\ncount = 2000\ncount_error = -0.2\n")
    result = run_post(tmp_path)

    # 2000 counts read 30 C, where the curvature term is zero
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "reading_c = 30.00"


def test_reading_off_the_insertions(tmp_path):
    (tmp_path / "run.log").write_text("count = 3750\n")
    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(100 + 700 * KAPPA, abs=0.01)


@pytest.mark.parametrize("text", ["raw_count = 80\n", "count = nan\n", ""])
def test_missing_or_garbled_count_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    result = run_post(tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "sensor reading failed" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_post(tmp_path)

    assert result.returncode == 1
    assert "sensor reading failed" in result.stderr
