"""Sensor count model"""

import json
import math
from dataclasses import asdict, dataclass, fields

from hibtherm import trim

WINDOW_S = 4096e-6
REFERENCE_C = 27.0
REFERENCE_CODE = 32


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner or one mismatch draw.

    vsense = ptat_slope_v_per_k * T, with T in kelvin
    R_tap(code, T) = resistance_ohm * ladder(code) / ladder(32) * (1 + tc1 * dT + tc2 * dT^2)
    I = vsense / R_tap
    period = 1 / (current_gain_hz_per_a * I) + delay_s * (1 + delay_tc_per_k * dT)
    N = WINDOW_S / period + trim_offset

    with dT = T - 27 C and ladder(code) = LADDER_BASE + LADDER_STEP * code.
    """

    ptat_slope_v_per_k: float
    resistance_ohm: float
    resistor_tc1: float
    resistor_tc2: float
    current_gain_hz_per_a: float
    delay_s: float
    delay_tc_per_k: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} = {value!r} is not a finite number")
        for name in ("ptat_slope_v_per_k", "resistance_ohm", "current_gain_hz_per_a"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} = {getattr(self, name)!r} must be positive")
        if self.delay_s < 0:
            raise ModelError(f"parameter delay_s = {self.delay_s!r} must not be negative")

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
        names = {field.name for field in fields(cls)}
        if not isinstance(data, dict) or set(data) != names:
            raise ModelError(f"{path}: expected exactly the keys {sorted(names)}")
        return cls(**data)


def ladder_ratio(code):
    if not trim.CODE_MIN <= code <= trim.CODE_MAX:
        raise ModelError(f"code {code} is outside {trim.CODE_MIN} to {trim.CODE_MAX}")
    reference = trim.LADDER_BASE + trim.LADDER_STEP * REFERENCE_CODE
    return (trim.LADDER_BASE + trim.LADDER_STEP * code) / reference


def vsense_v(parameters, temp_c):
    return parameters.ptat_slope_v_per_k * (temp_c + trim.KELVIN)


def tap_resistance_ohm(parameters, temp_c, code=REFERENCE_CODE):
    delta = temp_c - REFERENCE_C
    drift = 1 + parameters.resistor_tc1 * delta + parameters.resistor_tc2 * delta**2
    return parameters.resistance_ohm * ladder_ratio(code) * drift


def loop_current_a(parameters, temp_c, code=REFERENCE_CODE):
    return vsense_v(parameters, temp_c) / tap_resistance_ohm(parameters, temp_c, code)


def dead_time_s(parameters, temp_c):
    return parameters.delay_s * (1 + parameters.delay_tc_per_k * (temp_c - REFERENCE_C))


def period_s(parameters, temp_c, code=REFERENCE_CODE):
    charge = 1 / (parameters.current_gain_hz_per_a * loop_current_a(parameters, temp_c, code))
    return charge + dead_time_s(parameters, temp_c)


def frequency_hz(parameters, temp_c, code=REFERENCE_CODE):
    return 1 / period_s(parameters, temp_c, code)


def count(parameters, temp_c, code=REFERENCE_CODE, trim_offset=0):
    """Count in the window, before rounding."""
    return frequency_hz(parameters, temp_c, code) * WINDOW_S + trim_offset
