"""Sensor count model"""

import json

import pytest

from hibtherm import model

TYPICAL = model.Parameters(
    ptat_slope_v_per_k=0.2275e-3,
    resistance_ohm=68.2e3,
    resistor_tc1=170e-6,
    resistor_tc2=0.4e-6,
    current_gain_hz_per_a=2.0e12,
    delay_s=5e-9,
    delay_tc_per_k=1e-3,
)


def test_count_at_reference():
    # Work the equations by hand at 27 C and code 32
    current = 0.2275e-3 * 300.15 / 68.2e3
    period = 1 / (2.0e12 * current) + 5e-9
    assert model.count(TYPICAL, 27.0) == pytest.approx(4096e-6 / period, rel=1e-12)
    assert model.count(TYPICAL, 27.0, trim_offset=-100) == pytest.approx(4096e-6 / period - 100, rel=1e-12)


def test_count_rises_with_temperature_and_falls_with_code():
    assert model.count(TYPICAL, 90.0) > model.count(TYPICAL, 30.0)
    assert model.count(TYPICAL, 27.0, code=8) > model.count(TYPICAL, 27.0, code=56)


def test_dead_time_lowers_the_count():
    without = model.Parameters(**{**TYPICAL.__dict__, "delay_s": 0.0})
    ratio = model.count(without, 27.0) / model.count(TYPICAL, 27.0)
    period = model.period_s(TYPICAL, 27.0)
    assert ratio == pytest.approx(period / (period - 5e-9), rel=1e-12)


def test_resistor_drift_at_110_c():
    delta = 110.0 - 27.0
    expected = 68.2e3 * (1 + 170e-6 * delta + 0.4e-6 * delta**2)
    assert model.tap_resistance_ohm(TYPICAL, 110.0) == pytest.approx(expected, rel=1e-12)


def test_bad_parameters_are_refused():
    with pytest.raises(model.ModelError):
        model.Parameters(**{**TYPICAL.__dict__, "resistance_ohm": -1.0})
    with pytest.raises(model.ModelError):
        model.Parameters(**{**TYPICAL.__dict__, "delay_s": float("nan")})
    with pytest.raises(model.ModelError):
        model.count(TYPICAL, 27.0, code=64)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    TYPICAL.save(path)
    assert model.Parameters.load(path) == TYPICAL


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{\"ptat_slope_v_per_k\": 1e-4")
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
    path.write_text(json.dumps({"ptat_slope_v_per_k": 1e-4}))
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
