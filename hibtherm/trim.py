"""Two-insertion slope and offset trim"""

import argparse
import csv
import json
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

INSERTIONS_C = (30.0, 90.0)

# Conversions the tester averages at each insertion and code
CONVERSIONS_PER_CODE = 4
TRIM_CODES = (8, 32, 56)
TARGET_SLOPE = 25.0
CENTRE_C = 35.0
CODE_MIN = 0
CODE_MAX = 63

# R_tap(code) = R_TT * (LADDER_BASE + LADDER_STEP * code)
LADDER_BASE = 0.77
LADDER_STEP = 0.0086
READING_ORIGIN_C = 50.0

# rppd temperature coefficients, IHP SG13G2 process specification
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_REFERENCE_C = 27.0

KELVIN = 273.15


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    slope_code: int
    offset: int
    predicted_slope: float


@dataclass(frozen=True)
class TypicalTrim:
    slope_code: int
    offset: int
    run: str


TYPICAL_TRIM = Path(__file__).resolve().parent / "typical_trim.json"


def load_typical(path=TYPICAL_TRIM):
    """The codes that the trim bench gave the typical corner, with the run that gave them."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TrimError(f"{path}: {error}") from None
    if not isinstance(data, dict) or set(data) != {"slope_code", "offset", "run"}:
        raise TrimError(f"{path}: expected slope_code, offset and run")
    code, offset, run = data["slope_code"], data["offset"], data["run"]
    if not (isinstance(code, int) and CODE_MIN < code < CODE_MAX):
        raise TrimError(f"{path}: slope code {code!r} is not a code from {CODE_MIN + 1} to {CODE_MAX - 1}")
    if not (isinstance(offset, int) and -(2**15) <= offset < 2**15):
        raise TrimError(f"{path}: offset {offset!r} does not fit the 16-bit trim_offset")
    if not (isinstance(run, str) and run.strip()):
        raise TrimError(f"{path}: the run that gave the codes is not named")
    return TypicalTrim(code, offset, run)


def curvature(tc1=RPPD_TC1, tc2=RPPD_TC2, dead_time_fraction=0.0, centre_c=None):
    """Curvature constant of the reading, per kelvin.

    The oscillator period is the charging time, proportional to R(T)/T, plus
    a dead time. As a share of the period at 27 C with dead time fraction d,

        p(T) = (1 - d) * q(T) + d,   q(T) = (T0 / T) * R(T) / R(T0),
        R(T) / R(T0) = 1 + TC1 * (T - 27) + TC2 * (T - 27)^2,

    with temperatures in kelvin where they stand alone, and N is
    proportional to 1/p. A straight line through the counts at 30 and 90 C
    reads u = T + (1/2) * (N''/N') * (T - 30) * (T - 90) to second order, with
    the derivatives taken at the middle of the insertions (60 C). The reading
    T = u + KAPPA * (u - 30) * (u - 90) therefore removes it with

        KAPPA = -(1/2) * N''/N' = p'/p - p''/(2 p').

    The rppd alone gives about 3.4e-4 per kelvin. A positive dead time
    fraction, taken from a measured dead time, changes it.
    """
    if centre_c is None:
        centre_c = sum(INSERTIONS_C) / 2

    # Evaluate the resistor polynomial and its derivatives
    delta = centre_c - RPPD_REFERENCE_C
    ratio = 1 + tc1 * delta + tc2 * delta**2
    ratio_1 = tc1 + 2 * tc2 * delta
    ratio_2 = 2 * tc2

    # Differentiate q = T0 * ratio / T
    kelvin = centre_c + KELVIN
    reference = RPPD_REFERENCE_C + KELVIN
    q = reference * ratio / kelvin
    q_1 = reference * (ratio_1 / kelvin - ratio / kelvin**2)
    q_2 = reference * (ratio_2 / kelvin - 2 * ratio_1 / kelvin**2 + 2 * ratio / kelvin**3)

    # Add the dead time
    p = (1 - dead_time_fraction) * q + dead_time_fraction
    p_1 = (1 - dead_time_fraction) * q_1
    p_2 = (1 - dead_time_fraction) * q_2
    return p_1 / p - p_2 / (2 * p_1)


# Curvature constant of the whole converter
# Fitted to conversions at code 32 from -40 to 110 C at tt and 1.2 V on the extracted
# core by `signoff sim signoff/hibtherm.toml sweep --corner tt` (kappa_per_k 1.9884e-4, fit error
# 0.39 C, base of unit segments, 12/2 um OTA pair). It is less than the rppd's 3.4e-4 per kelvin
# that curvature() gives, because the element's own curvature cancels part of it.
KAPPA = 1.99e-4


def linear_reading_c(d):
    return d / TARGET_SLOPE - READING_ORIGIN_C


def temperature_c(d):
    u = linear_reading_c(d)
    low, high = INSERTIONS_C
    return u + KAPPA * (u - low) * (u - high)


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what} {text!r} is not a finite number")
    return value


def _insertion(value):
    temp = _number(value, "temperature")
    for insertion in INSERTIONS_C:
        if temp == insertion:
            return insertion
    raise TrimError(f"temperature {temp:g} C is not an insertion ({INSERTIONS_C[0]:g} or {INSERTIONS_C[1]:g} C)")


def _code(value):
    code = _number(value, "code")
    if code != int(code):
        raise TrimError(f"code {value!r} is not an integer")
    code = int(code)
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code} is outside {CODE_MIN} to {CODE_MAX}")
    if code not in TRIM_CODES:
        listed = ", ".join(str(trim_code) for trim_code in TRIM_CODES)
        raise TrimError(f"code {code} is not a measured trim code ({listed})")
    return code


def _count(value, temp, code):
    if value is None or (isinstance(value, str) and not value.strip()):
        raise TrimError(f"count missing at {temp:g} C, code {code}")
    try:
        count = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"count {value!r} at {temp:g} C, code {code} is not a number") from None
    if not math.isfinite(count):
        raise TrimError(f"count {value!r} at {temp:g} C, code {code} is not a finite number")
    if count <= 0:
        raise TrimError(f"count {count:g} at {temp:g} C, code {code} is not positive")
    return count


def collect_counts(rows):
    """Mean count at each insertion and code, from one or more rows each."""
    repeats = {}
    for row in rows:
        try:
            temp_value, code_value, count_value = row
        except (TypeError, ValueError):
            raise TrimError(f"row {row!r} does not hold temp_c, code and count") from None

        temp = _insertion(temp_value)
        code = _code(code_value)
        repeats.setdefault((temp, code), []).append(_count(count_value, temp, code))
    counts = {key: sum(values) / len(values) for key, values in repeats.items()}

    # Check that every insertion and code is present
    for temp in INSERTIONS_C:
        for code in TRIM_CODES:
            if (temp, code) not in counts:
                raise TrimError(f"count missing at {temp:g} C, code {code}")

    # Refuse counts that do not rise with temperature
    low, high = INSERTIONS_C
    for code in TRIM_CODES:
        if counts[high, code] <= counts[low, code]:
            raise TrimError(
                f"count at code {code} falls from {low:g} C to {high:g} C "
                f"({counts[low, code]:g} to {counts[high, code]:g})"
            )
    return counts


def ladder_log_resistance(code):
    return math.log(LADDER_BASE + LADDER_STEP * code)


def predictor(counts):
    """Return N(code, temp) from the six counts.

    With vsense independent of its current, N would go as 1/R_tap. Because vsense
    rises with its current, N goes roughly as R_tap^(-1/(1 - g)), and g itself
    moves with the code. ln N is therefore taken as a quadratic in ln R_tap
    through the three measured codes, with R_tap in the ladder's own
    proportions. A quadratic in the code itself misses counts that bend as
    R^1.17 by 4.5 counts at code 0 and 1.6 counts at code 4.
    """
    def log_count(code, temp):
        position = ladder_log_resistance(code)
        total = 0.0
        for measured in TRIM_CODES:
            weight = 1.0
            for other in TRIM_CODES:
                if other != measured:
                    weight *= (position - ladder_log_resistance(other)) / (
                        ladder_log_resistance(measured) - ladder_log_resistance(other))
            total += weight * math.log(counts[temp, measured])
        return total

    def predict(code, temp):
        return math.exp(log_count(code, temp))

    return predict


def solve_trim(rows):
    counts = collect_counts(rows)
    predict = predictor(counts)
    low, high = INSERTIONS_C

    # Pick the slope code nearest the target
    best_code = None
    best_slope = None
    for code in range(CODE_MIN, CODE_MAX + 1):
        slope = (predict(code, high) - predict(code, low)) / (high - low)
        if best_slope is None or abs(slope - TARGET_SLOPE) < abs(best_slope - TARGET_SLOPE):
            best_code, best_slope = code, slope
    if best_code in (CODE_MIN, CODE_MAX):
        raise TrimError(
            f"chosen slope code {best_code} is out of the trim range "
            f"({CODE_MIN + 1} to {CODE_MAX - 1}), predicted slope {best_slope:.3f} counts/K"
        )

    # Centre the interpolated error at CENTRE_C
    share = (CENTRE_C - low) / (high - low)
    centre_count = predict(best_code, low) + share * (predict(best_code, high) - predict(best_code, low))
    offset = round(TARGET_SLOPE * (CENTRE_C + READING_ORIGIN_C) - centre_count)
    if not -(2**15) <= offset < 2**15:
        raise TrimError(f"offset {offset} does not fit the 16-bit trim_offset")

    return TrimResult(slope_code=best_code, offset=offset, predicted_slope=best_slope)


def read_counts(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [field.strip() for field in header] != ["temp_c", "code", "count"]:
            raise TrimError(f"{path}: header must be temp_c,code,count")
        rows = []
        for line in reader:
            if not any(field.strip() for field in line):
                continue
            if len(line) > 3:
                raise TrimError(f"{path}: line {reader.line_num} has more than three fields")
            fields = [field.strip() for field in line] + [""] * (3 - len(line))
            rows.append(tuple(fields))
    return rows


def format_result(result):
    return (
        f"slope_code = {result.slope_code}\n"
        f"offset = {result.offset}\n"
        f"predicted_slope = {result.predicted_slope:.4f}\n"
    )


def write_atomic(path, text):
    path = Path(path)
    descriptor, temporary = tempfile.mkstemp(dir=path.parent or ".", prefix=f".{path.name}.")
    try:
        with os.fdopen(descriptor, "w") as handle:
            handle.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="hibtherm.trim", description="Pick the slope and offset codes from insertion counts.")
    parser.add_argument("counts", help="CSV file with header temp_c,code,count")
    parser.add_argument("--out", help="file to write the codes to")
    arguments = parser.parse_args(argv)

    # Solve before any output exists
    try:
        result = solve_trim(read_counts(arguments.counts))
    except (ValueError, OSError, csv.Error) as error:
        print(f"hibtherm.trim: error: {error}", file=sys.stderr)
        return 2

    text = format_result(result)
    sys.stdout.write(text)
    if arguments.out:
        try:
            write_atomic(arguments.out, text)
        except OSError as error:
            print(f"hibtherm.trim: error: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
