"""Datasheet plot inputs"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from datasheet_plots import (  # noqa: E402
    PlotInputError,
    corners_of,
    main,
    point_of,
    read_figures,
    read_points,
    read_samples,
    read_transfer,
    read_values,
    row_by_corner,
)


# values.csv

def test_values_known():
    values = read_values(CASES / "datasheet_values.csv")

    assert len(values) == 8
    residual = row_by_corner(values, "residual")
    assert residual == {"tt": 0.9619, "slow_cold": 1.3877, "fast_hot": 1.3552}
    assert row_by_corner(values, "trim_code") == {"tt": 25.0, "slow_cold": 10.0, "fast_hot": 43.0}

    # Take the corner from a where with a temperature
    margin = [value for value in values if value.row == "phase_margin"]
    assert [(value.corner, value.value) for value in margin] == [("tt", 100.45741709), ("slow_cold", 106.41343442)]
    assert margin[0].unit == "deg"
    assert corners_of(values) == ["tt", "slow_cold", "fast_hot"]


def test_values_columns_found_from_header(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    reordered = []
    for line in lines:
        row, where, value, unit, netlist = line.split(",")
        reordered.append(",".join((netlist, value, unit, where, row)))
    path = tmp_path / "values.csv"
    path.write_text("\n".join(reordered) + "\n")

    residual = row_by_corner(read_values(path), "residual")
    assert residual == {"tt": 0.9619, "slow_cold": 1.3877, "fast_hot": 1.3552}


def test_values_missing_column_fails():
    with pytest.raises(PlotInputError, match="no column 'value'"):
        read_values(CASES / "datasheet_values_no_value.csv")


def test_values_garbled_number_fails():
    with pytest.raises(PlotInputError, match=r"line 3: '1\.38\.77' is not a number"):
        read_values(CASES / "datasheet_values_garbled.csv")


def test_values_empty_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresidual,tt,,C,schematic\n")
    with pytest.raises(PlotInputError, match="is not a number"):
        read_values(path)


def test_values_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresidual,tt,0.9619\n")
    with pytest.raises(PlotInputError, match="line 2 has 3 fields"):
        read_values(path)


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(PlotInputError, match="no such file"):
        read_values(tmp_path / "values.csv")


# Bench logs

def test_point_names():
    assert point_of("error_m40c_1v08v") == ("error", -40.0, 1.08)
    assert point_of("error_110c_1v32v") == ("error", 110.0, 1.32)
    assert point_of("count_30c_1v2v") == ("count", 30.0, 1.2)
    assert point_of("residual_c") is None
    assert point_of("prediction_miss_30c_1v2v") is None


def test_trim_log_points():
    log = CASES / "datasheet_trim.log"

    errors = read_points(log, "error")
    assert errors == {(-40.0, 1.08): 0.2266, (-10.0, 1.2): 0.2921, (110.0, 1.32): -0.3520}
    counts = read_points(log, "count")
    assert counts == {(-40.0, 1.08): 7097.75, (110.0, 1.32): 10865.16}
    assert read_figures(log, lambda name: name == "slope_code") == {"slope_code": 25.0}


def test_trim_log_garbled_figure_fails():
    with pytest.raises(PlotInputError, match="error_110c_1v32v"):
        read_points(CASES / "datasheet_trim_garbled.log", "error")


def test_trim_log_repeated_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_30c_1v2v = 0.1\nerror_30c_1v2v = 0.2\n")
    with pytest.raises(PlotInputError, match="printed twice"):
        read_points(log, "error")


def test_samples_with_and_without_figures(tmp_path):
    for number, text in ((2, "trim bench failed: ngspice\n"),
                         (10, "slope_code = 29\nresidual_c = 0.6910\n"),
                         (1, "slope_code = 26\nresidual_c = 0.2653\n")):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "command.log").write_text(text)
    (tmp_path / "tt_sample_3").mkdir()

    samples, missing = read_samples(tmp_path, ("residual_c", "slope_code"))
    assert list(samples) == [1, 10]
    assert samples[1] == {"slope_code": 26.0, "residual_c": 0.2653}
    assert samples[10]["residual_c"] == 0.6910
    assert missing == [2, 3]


# Model transfer

def test_transfer_known_and_sorted():
    points = read_transfer(CASES / "datasheet_transfer.csv")
    assert points == [(-40.0, 7097.8), (30.0, 8869.4), (110.0, 10865.2)]


def test_transfer_missing_column_fails(tmp_path):
    path = tmp_path / "model_transfer.csv"
    path.write_text("temp_c,frequency_hz\n27,2.0e6\n")
    with pytest.raises(PlotInputError, match="no column 'count'"):
        read_transfer(path)


def test_transfer_garbled_fails(tmp_path):
    path = tmp_path / "model_transfer.csv"
    path.write_text("temp_c,count\n27,8192\n110,inf\n")
    with pytest.raises(PlotInputError, match="line 3"):
        read_transfer(path)


# Command

def test_command_stops_on_garbled_values(tmp_path, capsys):
    status = main([str(CASES / "datasheet_values_garbled.csv"), "--run", "case", "--out", str(tmp_path)])

    assert status == 2
    assert "1.38.77" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_command_names_plots_it_cannot_make(tmp_path, capsys):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")

    status = main([str(spec / "values.csv"), "--run", "case", "--out", str(tmp_path / "doc")])

    output = capsys.readouterr().out
    assert status == 1
    assert "no trim log at tt, slow_cold, fast_hot" in output
    for name in ("datasheet_count.png", "datasheet_error.png", "datasheet_mismatch.png"):
        assert f"not made {name}" in output
    assert not list((tmp_path / "doc").iterdir())
