"""Results table from a sign-off run"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from results_table import TableError, read_rows, read_values, table  # noqa: E402

ROWS = {
    "residual": {"name": "residual", "max": 2.5, "unit": "C"},
    "phase_margin": {"name": "phase_margin", "min": 55, "unit": "deg"},
    "residual_mismatch": {"name": "residual_mismatch", "max": 3.0, "unit": "C", "samples": 20, "corners": ["tt"]},
    "one_state": {"name": "one_state", "min": 1, "max": 1, "unit": "changes"},
}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} "))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_worst_of_each_corner_either_order(tmp_path):
    for order in ("1.2,0.4", "0.4,1.2"):
        first, second = order.split(",")
        path = write(tmp_path, f"residual,tt,{first},C,schematic\nresidual,tt,{second},C,schematic\n"
                               f"phase_margin,slow_cold temp=-40,95.3,deg,schematic\n"
                               f"phase_margin,slow_cold temp=110,60.1,deg,schematic\n")
        text = table(ROWS, read_values(path))
        assert cells(text, "residual") == ["residual", "at most 2.5 C", "1.2", "no value", "no value"]
        assert cells(text, "phase_margin")[3] == "60.1"


def test_samples_print_their_range(tmp_path):
    path = write(tmp_path, "".join(f"residual_mismatch,tt sample {index},{value},C,schematic\n"
                                   for index, value in enumerate((0.9, 0.16, 1.2))))
    text = table(ROWS, read_values(path))
    assert cells(text, "residual_mismatch")[2:] == ["0.16 to 1.2", "not judged", "not judged"]


def test_rows_without_values_are_left_out(tmp_path):
    text = table(ROWS, read_values(write(tmp_path, "one_state,tt temp=27,1.0,changes,schematic\n")))
    assert "residual" not in text
    assert cells(text, "one_state")[1:3] == ["1 to 1 changes", "1"]


@pytest.mark.parametrize("text", ["residual,tt,abc,C,schematic\n", "residual,nokit,1.0,C,schematic\n", ""])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(TableError):
        read_values(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "absent.csv")


def test_project_rows_are_read():
    rows = read_rows()
    assert rows["residual"]["max"] == 2.5
    assert rows["count_noise"]["max"] == 0.1
