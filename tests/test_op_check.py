"""Transient fallback count of the loop bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DIRECT = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nNo. of Data Rows : 61\n"
FALLBACK = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def run_check(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "op_check.py")],
                          env=environment, capture_output=True, text=True)


def test_direct_points_count_none(tmp_path):
    (tmp_path / "run.log").write_text(DIRECT * 3)
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "transient_ops = 0"


def test_each_fallback_counts(tmp_path):
    (tmp_path / "run.log").write_text(DIRECT + FALLBACK + DIRECT + FALLBACK)
    assert run_check(tmp_path).stdout.strip() == "transient_ops = 2"


def test_log_without_analysis_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: incomplete or empty netlist\n")
    result = run_check(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode == 1
    assert "failed" in result.stderr
