"""Trim procedure"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from hibtherm.trim import (
    CENTRE_C,
    INSERTIONS_C,
    KAPPA,
    curvature,
    TARGET_SLOPE,
    TRIM_CODES,
    TrimError,
    load_typical,
    predictor,
    solve_trim,
    temperature_c,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ladder_count(scale, code, temp_c, power=1.0):
    return scale * (temp_c + 273.15) / (0.77 + 0.0086 * code) ** power


def scale_for(code):
    return TARGET_SLOPE * (0.77 + 0.0086 * code)


def insertion_rows(scale, temps=INSERTIONS_C, power=1.0):
    return [(temp, code, round(ladder_count(scale, code, temp, power))) for temp in temps for code in TRIM_CODES]


# Known codes from the ladder model

@pytest.mark.parametrize("code", [4, 27, 59])
def test_known_code(code):
    scale = scale_for(code)
    result = solve_trim(insertion_rows(scale))

    assert result.slope_code == code
    assert result.predicted_slope == pytest.approx(TARGET_SLOPE, abs=0.05)

    # Check the trimmed reading at the centre
    reading = round(ladder_count(scale, code, CENTRE_C)) + result.offset
    assert abs(reading - TARGET_SLOPE * (CENTRE_C + 50)) <= 1


# Counts that bend as R^1.17, as a current-dependent vsense makes them

@pytest.mark.parametrize("code", [4, 27, 59])
def test_bent_counts_pick_known_code(code):
    scale = TARGET_SLOPE * (0.77 + 0.0086 * code) ** 1.17
    result = solve_trim(insertion_rows(scale, power=1.17))

    assert result.slope_code == code
    reading = round(ladder_count(scale, code, CENTRE_C, 1.17)) + result.offset
    assert abs(reading - TARGET_SLOPE * (CENTRE_C + 50)) <= 1


def test_bent_counts_predicted_at_every_code():
    scale = TARGET_SLOPE * (0.77 + 0.0086 * 27) ** 1.17
    counts = {(temp, code): count for temp, code, count in insertion_rows(scale, power=1.17)}
    predict = predictor(counts)

    # Compare with the exact count, and with a straight line through codes 8 and 56
    # The comparison covers codes 4 to 59, where every chosen code must lie. The
    # rounded counts leave 1.1 to 1.2 counts of extrapolation error at codes 0 and 1.
    worst_quadratic = 0.0
    worst_straight = 0.0
    for temp in INSERTIONS_C:
        low, high = 1 / counts[temp, 8], 1 / counts[temp, 56]
        for code in range(4, 60):
            exact = ladder_count(scale, code, temp, 1.17)
            straight = 1 / (low + (high - low) * (code - 8) / 48)
            worst_quadratic = max(worst_quadratic, abs(predict(code, temp) - exact))
            worst_straight = max(worst_straight, abs(straight - exact))
    assert worst_quadratic < 1.0
    assert worst_straight > 5.0


def test_swapped_insertions_give_same_codes():
    rows = insertion_rows(scale_for(27))
    swapped = insertion_rows(scale_for(27), temps=INSERTIONS_C[::-1])

    assert swapped[0][0] == INSERTIONS_C[1]
    assert solve_trim(swapped) == solve_trim(rows)
    assert solve_trim(reversed(rows)) == solve_trim(rows)


def test_case_files_match_ladder():
    rows = insertion_rows(scale_for(27))
    lines = (CASES / "trim_typical.csv").read_text().split()

    assert lines[0] == "temp_c,code,count"
    assert sorted(tuple(float(field) for field in line.split(",")) for line in lines[1:]) == sorted(
        (float(temp), float(code), float(count)) for temp, code, count in rows
    )


# Refused inputs

def typical_rows():
    return insertion_rows(scale_for(27))


def replace(rows, index, **fields):
    temp, code, count = rows[index]
    rows[index] = (fields.get("temp", temp), fields.get("code", code), fields.get("count", count))
    return rows


def refused(rows, pattern):
    with pytest.raises(TrimError, match=pattern) as caught:
        solve_trim(rows)
    assert isinstance(caught.value, ValueError)


def test_missing_row():
    refused(typical_rows()[:5], "count missing at 90 C, code 56")


def test_empty_count():
    refused(replace(typical_rows(), 2, count=""), "count missing at 30 C, code 56")


def test_falling_counts():
    rows = typical_rows()
    falling = [(temp, code, rows[(index + 3) % 6][2]) for index, (temp, code, _) in enumerate(rows)]
    refused(falling, "count at code 8 falls from 30 C to 90 C")


def test_code_above_range():
    refused(replace(typical_rows(), 0, code=64), "code 64 is outside 0 to 63")


def test_code_below_range():
    refused(replace(typical_rows(), 0, code=-1), "code -1 is outside 0 to 63")


def test_code_not_measured():
    refused(replace(typical_rows(), 0, code=12), "code 12 is not a measured trim code")


def test_temperature_not_insertion():
    refused(replace(typical_rows(), 3, temp=85.0), "temperature 85 C is not an insertion")


def test_chosen_code_zero():
    refused(insertion_rows(TARGET_SLOPE * 0.74), "chosen slope code 0 is out of the trim range")


def test_chosen_code_top():
    refused(insertion_rows(scale_for(70)), "chosen slope code 63 is out of the trim range")


def test_zero_count():
    refused(replace(typical_rows(), 5, count=0), "count 0 at 90 C, code 56 is not positive")


def test_negative_count():
    refused(replace(typical_rows(), 5, count=-5), "count -5 at 90 C, code 56 is not positive")


def test_text_count():
    refused(replace(typical_rows(), 3, count="abc"), "count 'abc' at 90 C, code 8 is not a number")


def test_repeated_counts_are_averaged():
    rows = typical_rows()
    single = solve_trim(rows)
    temp, code, count = rows[0]
    repeated = rows[1:] + [(temp, code, count - 3), (temp, code, count + 3), (temp, code, count)]
    assert solve_trim(repeated) == single


def test_repeated_counts_move_the_mean():
    rows = typical_rows()
    temp, code, count = rows[1]
    low = solve_trim(rows[:1] + rows[2:] + [(temp, code, count - 40), (temp, code, count - 40)])
    mixed = solve_trim(rows[:1] + rows[2:] + [(temp, code, count - 40), (temp, code, count + 40)])
    assert mixed == solve_trim(rows)
    assert low.offset != mixed.offset


def test_garbled_repeat_fails():
    rows = typical_rows()
    temp, code, _ = rows[0]
    refused(rows + [(temp, code, "12x")], "count '12x' at 30 C, code 8 is not a number")


def test_missing_repeat_fails():
    rows = typical_rows()
    temp, code, _ = rows[0]
    refused(rows + [(temp, code, "")], "count missing at 30 C, code 8")


# Curvature constant

def kelvin_over_resistance(temp_c):
    delta = temp_c - 27
    return (temp_c + 273.15) / (1 + 170e-6 * delta + 0.4e-6 * delta**2)


def test_kappa_known_answer():
    step = 0.5
    centre = sum(INSERTIONS_C) / 2
    below, middle, above = (kelvin_over_resistance(centre + offset) for offset in (-step, 0, step))
    first = (above - below) / (2 * step)
    second = (above - 2 * middle + below) / step**2

    assert curvature() == pytest.approx(-0.5 * second / first, rel=1e-4)
    assert 2e-4 < curvature() < 4.5e-4


def test_rppd_curvature_removed():
    low, high = INSERTIONS_C
    low_count, high_count = kelvin_over_resistance(low), kelvin_over_resistance(high)

    # Read the range ends through the straight line
    # Third-order terms leave about +0.5 C at -40 C after the correction.
    for temp, linear_error, residual in ((-40.0, -2.75, 0.6), (110.0, -0.57, 0.1)):
        linear = low + (high - low) * (kelvin_over_resistance(temp) - low_count) / (high_count - low_count)
        corrected = linear + curvature() * (linear - low) * (linear - high)
        assert linear - temp == pytest.approx(linear_error, abs=0.02)
        assert abs(corrected - temp) < residual


def test_temperature_reading():
    assert temperature_c(2000) == pytest.approx(30.0)
    assert temperature_c(3500) == pytest.approx(90.0)
    assert temperature_c(2125) == pytest.approx(35.0 - 275 * KAPPA)
    assert temperature_c(250) == pytest.approx(-40.0 + 9100 * KAPPA)


# Command line

def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "hibtherm.trim", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_cli_writes_codes(tmp_path):
    out = tmp_path / "codes.txt"
    result = run_cli(CASES / "trim_typical.csv", "--out", out)

    assert result.returncode == 0, result.stderr
    assert "slope_code = 27" in result.stdout
    assert out.read_text() == result.stdout
    assert list(tmp_path.iterdir()) == [out]


def test_cli_swapped_file(tmp_path):
    typical = run_cli(CASES / "trim_typical.csv")
    swapped = run_cli(CASES / "trim_swapped.csv")

    assert typical.returncode == swapped.returncode == 0
    assert typical.stdout == swapped.stdout


@pytest.mark.parametrize("case, message", [
    ("trim_missing.csv", "count missing at 90 C, code 56"),
    ("trim_falling.csv", "falls from 30 C to 90 C"),
    ("absent.csv", "No such file"),
])
def test_cli_refuses_without_output(tmp_path, case, message):
    out = tmp_path / "codes.txt"
    result = run_cli(CASES / case, "--out", out)

    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []


# Typical part's codes

def write_typical(tmp_path, text):
    path = tmp_path / "typical_trim.json"
    path.write_text(text)
    return path


def test_typical_codes_are_read(tmp_path):
    path = write_typical(tmp_path, '{"slope_code": 25, "offset": -7181, "run": "trim bench at tt"}')
    typical = load_typical(path)
    assert (typical.slope_code, typical.offset, typical.run) == (25, -7181, "trim bench at tt")


@pytest.mark.parametrize("text, pattern", [
    ('{"slope_code": 63, "offset": 0, "run": "r"}', "slope code 63"),
    ('{"slope_code": 25, "offset": 40000, "run": "r"}', "does not fit"),
    ('{"slope_code": 25, "offset": 0, "run": " "}', "not named"),
    ('{"slope_code": 25, "offset": 0}', "expected slope_code, offset and run"),
    ('{"slope_code": 25, "offset": 0, "run": "r"', "typical_trim.json"),
])
def test_bad_typical_codes_fail(tmp_path, text, pattern):
    with pytest.raises(TrimError, match=pattern):
        load_typical(write_typical(tmp_path, text))


def test_missing_typical_codes_fail(tmp_path):
    with pytest.raises(TrimError, match="absent.json"):
        load_typical(tmp_path / "absent.json")
