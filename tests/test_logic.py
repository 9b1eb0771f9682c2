"""Counter logic bench"""

import importlib.util
import shutil
from pathlib import Path

import pytest

from hibtherm import model

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

PARAMETERS = model.Parameters.load(ROOT / "tests" / "cases" / "model_parameters_tt.json")


def hand_count(temp_c):
    # Work the model at code 32 by hand
    kelvin = temp_c + 273.15
    drift = 1 + 170e-6 * (temp_c - 27) + 0.4e-6 * (temp_c - 27) ** 2
    current = 0.2275e-3 * kelvin / (68.2e3 * drift)
    period = 1 / (2.0e12 * current) + 5e-9 * (1 + 1e-3 * (temp_c - 27))
    return 4096e-6 / period, period


def test_case_file_holds_the_typical_figures():
    assert PARAMETERS.ptat_slope_v_per_k == 0.2275e-3
    assert PARAMETERS.resistance_ohm == 68.2e3
    assert PARAMETERS.current_gain_hz_per_a == 2.0e12


def test_expected_count_at_27_c():
    count, _ = hand_count(27.0)
    assert 8120 < count < 8121.5
    assert logic.expected_count(PARAMETERS, 27.0, 32, -1250) == round(count) - 1250
    assert logic.expected_count(PARAMETERS, 27.0, 32, 1875) == round(count) + 1875
    assert logic.expected_count(PARAMETERS, 27.0, 32, 0) == 8121


def test_expected_count_rounds_both_ways():
    for temp_c in (-40.0, 110.0):
        count, _ = hand_count(temp_c)
        assert logic.expected_count(PARAMETERS, temp_c, 32, 0) == int(count + 0.5)
    assert logic.expected_count(PARAMETERS, -40.0, 32, 0) == 6386
    assert logic.expected_count(PARAMETERS, 110.0, 32, 0) == 10158


def test_expected_count_wraps_to_16_bits():
    # 8121 - 9000 is -879, which the 16-bit result holds as 65536 - 879
    assert logic.expected_count(PARAMETERS, 27.0, 32, -9000) == 64657
    assert logic.expected_count(PARAMETERS, 27.0, 32, 60000) == (8121 + 60000) % 65536


def test_osc_period():
    _, period = hand_count(60.0)
    assert logic.osc_period_ps(PARAMETERS, 60.0, 32) == pytest.approx(period * 1e12, rel=1e-12)
    assert 440e3 < logic.osc_period_ps(PARAMETERS, 60.0, 32) < 460e3


def test_cases_span_the_range_and_both_offsets():
    temps = {temp_c for temp_c, _, _ in logic.CASES}
    offsets = {offset for _, _, offset in logic.CASES}
    assert min(temps) == -40.0 and max(temps) == 110.0 and len(temps) >= 5
    assert any(offset < 0 for offset in offsets) and any(offset > 0 for offset in offsets)


def test_phases_differ_between_cases():
    phases = [logic.phase_fraction(index) for index in range(len(logic.CASES))]
    assert all(0.0 <= phase < 1.0 for phase in phases)
    assert min(abs(a - b) for i, a in enumerate(phases) for b in phases[i + 1:]) > 0.02


def test_plusargs_carry_every_case():
    cases = [(27.0, 32, -1250), (110.0, 0, 1875)]
    arguments = logic.plusargs(PARAMETERS, cases)
    assert arguments[0] == "+cases=2"
    assert "+offset_0=-1250" in arguments and "+offset_1=1875" in arguments
    assert "+expected_0=6871" in arguments
    period = next(argument for argument in arguments if argument.startswith("+period_ps_0="))
    assert float(period.split("=")[1]) == pytest.approx(hand_count(27.0)[1] * 1e12, abs=1e-3)


def test_log_known_answer():
    text = ("case 0 finished: count 6871, expected 6871, done after 4100 cycles\n"
            "case 1 finished: count 15598, expected 15600, done after 4100 cycles\n"
            "case 1: count 15598 is more than one count from 15600\n"
            "failures = 1\n")
    failures, finished = logic.read_log(text, [None, None], "failures")
    assert failures == 1
    assert finished == {0, 1}


@pytest.mark.parametrize("text", [
    "case 0 finished: count 1, expected 1, done after 4100 cycles\n",
    "case 0 finished: count 1, expected 1, done after 4100 cycles\nfailures = none\n",
    "case 0 finished: count 1, expected 1, done after 4100 cycles\nfailures = 1.5\n",
    "case 0 finished: count 1, expected 1, done after 4100 cycles\nfailures = 0\nfailures = 2\n",
    "case 0: no done within 4160 reference cycles\nfailures = 1\n",
    "",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_log(text, [None], "failures")


def test_scenarios_known_answer():
    text = ("scenario outage finished: error 1, count 0, done after 4101 cycles\n"
            "scenario silent finished: error 1, count 0, done after 4114 cycles\n")
    logic.check_scenarios(text, ("outage", "silent"))
    logic.check_scenarios(text, ("silent", "outage"))


@pytest.mark.parametrize("text", [
    "scenario outage finished: error 1, count 0, done after 4101 cycles\n",
    "scenario outage finished: error 1, count 0, done after 4101 cycles\n"
    "scenario silent finished: error 0, count 0, done after 4114 cycles\n",
    "scenario outage finished: error 1, count 0, done after 4101 cycles\n"
    "scenario silent finished: error x, count x, done after 4114 cycles\n",
    "scenario outage finished: error 1, count 0, done after 4101 cycles\n"
    "scenario silent: no done within 4160 reference cycles\n",
    "",
])
def test_missing_or_unflagged_scenario_fails(text):
    with pytest.raises(logic.BenchError):
        logic.check_scenarios(text, ("outage", "silent"))


def test_testbench_allows_one_count_either_way(tmp_path):
    # Shift the expected count of a real conversion by one and by two counts
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    print("compiling the conversion testbench")
    logic.compile_bench("counter_tb", logic.BENCHES / "counter_tb.sv", tmp_path / "tb.vvp")
    cases = [(27.0, 32, -1250)] * 5
    arguments = logic.plusargs(PARAMETERS, cases)
    expected = logic.expected_count(PARAMETERS, 27.0, 32, -1250)
    shifts = [0, 1, -1, 2, -2]
    arguments = [argument for argument in arguments if not argument.startswith("+expected_")]
    arguments += [f"+expected_{index}={expected + shift}" for index, shift in enumerate(shifts)]
    text = logic.simulate(tmp_path / "tb.vvp", arguments, tmp_path / "tb.log")
    failures, _ = logic.read_log(text, cases, "failures")
    assert failures == 2
    logic.check_scenarios(text, logic.SCENARIOS)
    assert "case 3: count" in text and "case 4: count" in text
    assert "case 0: count" not in text and "case 1: count" not in text and "case 2: count" not in text


def test_failed_simulation_raises(tmp_path):
    print("compiling the reset testbench")
    logic.compile_bench("counter_reset_tb", logic.BENCHES / "counter_reset_tb.sv", tmp_path / "tb.vvp")
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path / "tb.vvp", ["+cases=1"], tmp_path / "tb.log")
