"""Sensor count model"""

import argparse
import csv
import io
import json
import math
import sys
from dataclasses import MISSING, asdict, dataclass, fields, replace

from hibtherm import trim

WINDOW_S = 4096e-6
REFERENCE_C = 27.0
REFERENCE_CODE = 32
TRANSFER_TEMPS_C = tuple(float(temp) for temp in range(-40, 111))

# Newton steps for the loop current, and the relative change that ends them
CURRENT_STEPS = 30
CURRENT_TOLERANCE = 1e-13


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner or one mismatch draw.

    v_line(T) = ptat_slope_v_per_k * T + vsense_offset_v, with T in kelvin, is the
    element's straight line, fed as in the loop at the reference code.
    R_tap(code, T) = resistance_ohm * ladder(code) / ladder(32) * (1 + tc1 * dT + tc2 * dT^2)
    I_feed(T) = v_line(T) / R_tap(32, T)
    vsense = v_line(T) * (1 + element_current_gain * ln(I / I_feed(T)))
    I = (vsense + ota_offset_v * (1 + ota_offset_tc_per_k * dT)) / R_tap(code, T)
    period = vref(T) / vref(27 C) / (current_gain_hz_per_a * I) + delay_s * (1 + delay_tc_per_k * dT)
    vref(T) = (1 + vref_alpha_per_k * dT) * (1 - vref_beta_per_k2 * (T - vref_peak_c)^2)
    N = WINDOW_S / period + trim_offset

    with dT = T - 27 C and ladder(code) = LADDER_BASE + LADDER_STEP * code. The
    loop current I is solved from its own equation, because vsense rises with it.
    The reference terms are zero for the bench's own reference.
    """

    ptat_slope_v_per_k: float
    resistance_ohm: float
    resistor_tc1: float
    resistor_tc2: float
    current_gain_hz_per_a: float
    delay_s: float
    delay_tc_per_k: float
    vsense_offset_v: float = 0.0
    element_current_gain: float = 0.0
    ota_offset_v: float = 0.0
    ota_offset_tc_per_k: float = 0.0
    vref_alpha_per_k: float = 0.0
    vref_beta_per_k2: float = 0.0
    vref_peak_c: float = 35.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} = {value!r} is not a finite number")
        for name in ("ptat_slope_v_per_k", "resistance_ohm", "current_gain_hz_per_a"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} = {getattr(self, name)!r} must be positive")
        if self.delay_s < 0:
            raise ModelError(f"parameter delay_s = {self.delay_s!r} must not be negative")

        # A current gain of 1 or more has no single loop state
        if not 0 <= self.element_current_gain < 1:
            raise ModelError(f"parameter element_current_gain = {self.element_current_gain!r} must lie in 0 to 1")

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=2)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: expected an object of parameters")
        names = {field.name for field in fields(cls)}
        required = {field.name for field in fields(cls) if field.default is MISSING}
        unknown = sorted(set(data) - names)
        missing = sorted(required - set(data))
        if unknown or missing:
            raise ModelError(f"{path}: unknown keys {unknown}, missing keys {missing}")
        return cls(**data)


def ladder_ratio(code):
    if not trim.CODE_MIN <= code <= trim.CODE_MAX:
        raise ModelError(f"code {code} is outside {trim.CODE_MIN} to {trim.CODE_MAX}")
    reference = trim.LADDER_BASE + trim.LADDER_STEP * REFERENCE_CODE
    return (trim.LADDER_BASE + trim.LADDER_STEP * code) / reference


def vsense_v(parameters, temp_c):
    """The element's straight line at its feed current."""
    value = parameters.ptat_slope_v_per_k * (temp_c + trim.KELVIN) + parameters.vsense_offset_v
    if value <= 0:
        raise ModelError(f"vsense of {value:g} V at {temp_c:g} C is not positive")
    return value


def tap_resistance_ohm(parameters, temp_c, code=REFERENCE_CODE):
    delta = temp_c - REFERENCE_C
    drift = 1 + parameters.resistor_tc1 * delta + parameters.resistor_tc2 * delta**2
    return parameters.resistance_ohm * ladder_ratio(code) * drift


def ota_offset_v(parameters, temp_c):
    return parameters.ota_offset_v * (1 + parameters.ota_offset_tc_per_k * (temp_c - REFERENCE_C))


def feed_current_a(parameters, temp_c):
    return vsense_v(parameters, temp_c) / tap_resistance_ohm(parameters, temp_c, REFERENCE_CODE)


def loop_current_a(parameters, temp_c, code=REFERENCE_CODE):
    line = vsense_v(parameters, temp_c)
    feed = feed_current_a(parameters, temp_c)
    offset = ota_offset_v(parameters, temp_c)
    resistance = tap_resistance_ohm(parameters, temp_c, code)
    gain = parameters.element_current_gain

    # Solve I * R = line * (1 + g ln(I / I_feed)) + offset by Newton's method
    current = (line + offset) / resistance
    if current <= 0:
        raise ModelError(f"no loop current at {temp_c:g} C, code {code}")
    for _ in range(CURRENT_STEPS):
        error = current * resistance - line * (1 + gain * math.log(current / feed)) - offset
        slope = resistance - line * gain / current
        step = error / slope
        current -= step
        if current <= 0:
            raise ModelError(f"the loop current at {temp_c:g} C, code {code} did not converge")
        if abs(step) <= CURRENT_TOLERANCE * current:
            return current
    raise ModelError(f"the loop current at {temp_c:g} C, code {code} did not converge in {CURRENT_STEPS} steps")


def dead_time_s(parameters, temp_c):
    return parameters.delay_s * (1 + parameters.delay_tc_per_k * (temp_c - REFERENCE_C))


def reference_ratio(parameters, temp_c):
    """vref at temp_c over vref at 27 C."""

    def level(temp):
        linear = 1 + parameters.vref_alpha_per_k * (temp - REFERENCE_C)
        return linear * (1 - parameters.vref_beta_per_k2 * (temp - parameters.vref_peak_c) ** 2)

    ratio = level(temp_c) / level(REFERENCE_C)
    if not ratio > 0:
        raise ModelError(f"the reference drift leaves no reference at {temp_c:g} C")
    return ratio


def period_s(parameters, temp_c, code=REFERENCE_CODE):
    charge = reference_ratio(parameters, temp_c) / (
        parameters.current_gain_hz_per_a * loop_current_a(parameters, temp_c, code))
    return charge + dead_time_s(parameters, temp_c)


def frequency_hz(parameters, temp_c, code=REFERENCE_CODE):
    return 1 / period_s(parameters, temp_c, code)


def count(parameters, temp_c, code=REFERENCE_CODE, trim_offset=0):
    """Count in the window, before rounding."""
    return frequency_hz(parameters, temp_c, code) * WINDOW_S + trim_offset


def dead_time_share(parameters, temp_c=REFERENCE_C, code=REFERENCE_CODE):
    return dead_time_s(parameters, temp_c) / period_s(parameters, temp_c, code)


def insertion_counts(parameters):
    """Rounded counts that the tester takes at the trim codes and insertions."""
    return [(temp_c, code, round(count(parameters, temp_c, code)))
            for temp_c in trim.INSERTIONS_C for code in trim.TRIM_CODES]


def trimmed_transfer(parameters, temps_c=TRANSFER_TEMPS_C):
    """Trim on model counts, then read back at the chosen code.

    Returns the trim result and (temperature, count, reading, error) rows, with
    the count rounded as the counter rounds it.
    """
    result = trim.solve_trim(insertion_counts(parameters))
    rows = []
    for temp_c in temps_c:
        value = count(parameters, temp_c, result.slope_code)
        reading = trim.temperature_c(round(value) + result.offset)
        rows.append((temp_c, value, reading, reading - temp_c))
    return result, rows


def worst_error_c(rows):
    """Signed trimmed error of largest size."""
    if not rows:
        raise ModelError("no temperatures to judge")
    return max((row[3] for row in rows), key=abs)


def reference_residual_c(parameters, alpha_per_k=0.0, beta_per_k2=0.0, peak_c=35.0, code=REFERENCE_CODE):
    """Largest error that a drifting reference adds to a two-point trimmed reading.

    Each part is read through the straight line of its own counts at the
    insertions, with and without the drift, at one code and without rounding,
    so that the slope code's steps stay out of the figure.
    """
    drifting = replace(parameters, vref_alpha_per_k=alpha_per_k, vref_beta_per_k2=beta_per_k2, vref_peak_c=peak_c)
    low, high = trim.INSERTIONS_C

    def readings(part):
        at_low, at_high = count(part, low, code), count(part, high, code)
        return [low + (high - low) * (count(part, temp_c, code) - at_low) / (at_high - at_low)
                for temp_c in TRANSFER_TEMPS_C]

    return max(abs(moved - steady) for steady, moved in zip(readings(parameters), readings(drifting), strict=True))


def box_parabola(box, low_c=TRANSFER_TEMPS_C[0], high_c=TRANSFER_TEMPS_C[-1], peak_c=35.0):
    """Curvature of a parabola peaking at peak_c whose largest relative deviation over the range is box."""
    reach = max(peak_c - low_c, high_c - peak_c)
    return box / reach**2


def transfer_csv(result, rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["temp_c", "slope_code", "offset", "count", "reading_c", "error_c"])
    for temp_c, value, reading, error in rows:
        writer.writerow([f"{temp_c:g}", result.slope_code, result.offset, f"{value:.3f}",
                         f"{reading:.4f}", f"{error:.4f}"])
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hibtherm.model",
                                     description="Print the trimmed transfer of the count model.")
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--csv", help="file to write the transfer to")
    parser.add_argument("--vref-alpha", type=float, default=0.0, metavar="PER_K",
                        help="linear drift of vref, per kelvin, to print the residual it adds")
    parser.add_argument("--vref-box", type=float, default=0.0, metavar="SHARE",
                        help="largest deviation of a parabolic vref over -40 to 110 C, as a share (0.001 is 0.1 %%)")
    parser.add_argument("--vref-peak", type=float, default=35.0, metavar="C", help="peak of the parabolic vref")
    arguments = parser.parse_args(argv)

    try:
        parameters = Parameters.load(arguments.parameters)
        result, rows = trimmed_transfer(parameters)
        linear = reference_residual_c(parameters, alpha_per_k=arguments.vref_alpha)
        parabola = reference_residual_c(parameters, beta_per_k2=box_parabola(arguments.vref_box, peak_c=arguments.vref_peak),
                                        peak_c=arguments.vref_peak)
    except (ValueError, OSError) as error:
        print(f"hibtherm.model: error: {error}", file=sys.stderr)
        return 2

    # Report the trim, then the transfer
    print(f"slope_code = {result.slope_code}")
    print(f"offset = {result.offset}")
    print(f"count_27c_code32 = {count(parameters, REFERENCE_C):.2f}")
    print(f"dead_time_pct = {100 * dead_time_share(parameters):.3f}")
    print(f"residual_c = {abs(worst_error_c(rows)):.4f}")
    print(f"vref_linear_residual_c = {linear:.4f}")
    print(f"vref_parabola_residual_c = {parabola:.4f}")
    text = transfer_csv(result, rows)
    sys.stdout.write(text)
    if arguments.csv:
        try:
            trim.write_atomic(arguments.csv, text)
        except OSError as error:
            print(f"hibtherm.model: error: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
