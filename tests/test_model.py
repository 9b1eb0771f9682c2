"""Sensor count model"""

import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from hibtherm import blocks, mismatch, model, trim
from hibtherm.measure import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

TYPICAL = model.Parameters(
    ptat_slope_v_per_k=0.2275e-3,
    resistance_ohm=68.2e3,
    resistor_tc1=170e-6,
    resistor_tc2=0.4e-6,
    current_gain_hz_per_a=2.0e12,
    delay_s=5e-9,
    delay_tc_per_k=1e-3,
)

# Figures of the model bench at tt, rounded
MEASURED = model.Parameters(
    ptat_slope_v_per_k=1.991e-4,
    resistance_ohm=67954.0,
    resistor_tc1=1.166e-4,
    resistor_tc2=3.77e-7,
    current_gain_hz_per_a=2.0354e12,
    delay_s=12.10e-9,
    delay_tc_per_k=-3.16e-3,
    vsense_offset_v=8.43e-3,
    element_current_gain=0.123,
    ota_offset_v=0.562e-3,
    ota_offset_tc_per_k=6.4e-3,
)


# Count equations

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


def test_ota_offset_adds_to_vsense():
    shifted = replace(TYPICAL, ota_offset_v=1e-3, ota_offset_tc_per_k=5e-3)
    expected = (0.2275e-3 * 383.15 + 1e-3 * (1 + 5e-3 * 83)) / model.tap_resistance_ohm(TYPICAL, 110.0)
    assert model.loop_current_a(shifted, 110.0) == pytest.approx(expected, rel=1e-12)


def test_line_offset_is_part_of_vsense():
    shifted = replace(TYPICAL, vsense_offset_v=-2e-3)
    assert model.vsense_v(shifted, -40.0) == pytest.approx(0.2275e-3 * 233.15 - 2e-3, rel=1e-12)


def bisect_current(parameters, temp_c, code):
    # Solve the loop equation by bisection, apart from the model's Newton steps
    line = model.vsense_v(parameters, temp_c)
    feed = model.feed_current_a(parameters, temp_c)
    offset = model.ota_offset_v(parameters, temp_c)
    resistance = model.tap_resistance_ohm(parameters, temp_c, code)
    low, high = 1e-9, 1e-5
    for _ in range(200):
        middle = 0.5 * (low + high)
        error = middle * resistance - line * (1 + parameters.element_current_gain * math.log(middle / feed)) - offset
        low, high = (middle, high) if error < 0 else (low, middle)
    return 0.5 * (low + high)


@pytest.mark.parametrize("code, temp_c", [(0, -40.0), (32, 27.0), (63, 110.0)])
def test_loop_current_with_current_gain(code, temp_c):
    current = model.loop_current_a(MEASURED, temp_c, code)
    assert current == pytest.approx(bisect_current(MEASURED, temp_c, code), rel=1e-10)


def test_current_gain_bends_the_code():
    # At code 32 the feed and the loop current agree, away from it vsense follows the current
    flat = replace(MEASURED, ota_offset_v=0.0, element_current_gain=0.0)
    bent = replace(MEASURED, ota_offset_v=0.0)
    assert model.loop_current_a(bent, 27.0) == pytest.approx(model.loop_current_a(flat, 27.0), rel=1e-12)
    assert model.loop_current_a(bent, 27.0, 0) > model.loop_current_a(flat, 27.0, 0)
    ratio = math.log(model.loop_current_a(bent, 27.0, 8) / model.loop_current_a(bent, 27.0, 56))
    ladder = math.log(model.ladder_ratio(56) / model.ladder_ratio(8))
    assert ratio / ladder == pytest.approx(1 / (1 - 0.123), rel=0.01)


def test_bad_parameters_are_refused():
    with pytest.raises(model.ModelError):
        model.Parameters(**{**TYPICAL.__dict__, "resistance_ohm": -1.0})
    with pytest.raises(model.ModelError):
        model.Parameters(**{**TYPICAL.__dict__, "delay_s": float("nan")})
    with pytest.raises(model.ModelError):
        model.Parameters(**{**TYPICAL.__dict__, "element_current_gain": 1.0})
    with pytest.raises(model.ModelError):
        model.count(TYPICAL, 27.0, code=64)
    with pytest.raises(model.ModelError):
        model.vsense_v(replace(TYPICAL, vsense_offset_v=-1.0), 27.0)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    MEASURED.save(path)
    assert model.Parameters.load(path) == MEASURED


def test_parameters_without_the_refinements_load(tmp_path):
    path = tmp_path / "parameters.json"
    TYPICAL.save(path)
    data = json.loads(path.read_text())
    for name in ("vsense_offset_v", "element_current_gain", "ota_offset_v", "ota_offset_tc_per_k"):
        del data[name]
    path.write_text(json.dumps(data))
    assert model.Parameters.load(path) == TYPICAL


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{\"ptat_slope_v_per_k\": 1e-4")
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
    path.write_text(json.dumps({"ptat_slope_v_per_k": 1e-4}))
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)
    path.write_text(json.dumps({**TYPICAL.__dict__, "ptat_slope": 1e-4}))
    with pytest.raises(model.ModelError, match="unknown"):
        model.Parameters.load(path)


# Trim on model counts

def proportional(code):
    """A sensor whose count is exactly in proportion to T, 25 counts/K at one code."""
    slope = 25.0 * model.ladder_ratio(code) / model.ladder_ratio(32)
    return model.Parameters(ptat_slope_v_per_k=1e-4, resistance_ohm=50e3, resistor_tc1=0.0, resistor_tc2=0.0,
                            current_gain_hz_per_a=slope * 50e3 / (1e-4 * model.WINDOW_S), delay_s=0.0,
                            delay_tc_per_k=0.0)


@pytest.mark.parametrize("code", [12, 27, 50])
def test_trim_of_proportional_counts(code):
    result, rows = model.trimmed_transfer(proportional(code))
    assert result.slope_code == code

    # Only the fixed curvature term is left, largest at -40 C
    errors = {temp_c: error for temp_c, _, _, error in rows}
    assert errors[-40.0] == pytest.approx(trim.KAPPA * 70 * 130, abs=0.06)
    assert abs(errors[35.0]) <= 0.06
    assert model.worst_error_c(rows) == pytest.approx(errors[-40.0], abs=1e-12)


def test_worst_error_keeps_its_sign():
    rows = [(0.0, 0.0, 0.0, 0.3), (1.0, 0.0, 0.0, -0.5), (2.0, 0.0, 0.0, 0.4)]
    assert model.worst_error_c(rows) == -0.5
    assert model.worst_error_c(list(reversed(rows))) == -0.5
    with pytest.raises(model.ModelError):
        model.worst_error_c([])


def test_transfer_csv_lists_every_degree():
    result, rows = model.trimmed_transfer(MEASURED)
    lines = model.transfer_csv(result, rows).splitlines()
    assert lines[0] == "temp_c,slope_code,offset,count,reading_c,error_c"
    assert len(lines) == 1 + 151
    assert lines[1].startswith(f"-40,{result.slope_code},{result.offset},")


def test_model_command_prints_the_transfer(tmp_path):
    path = tmp_path / "parameters.json"
    MEASURED.save(path)
    out = tmp_path / "transfer.csv"
    run = subprocess.run([sys.executable, "-m", "hibtherm.model", str(path), "--csv", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "slope_code = " in run.stdout
    assert out.read_text().count("\n") == 152


def test_model_command_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("not json")
    run = subprocess.run([sys.executable, "-m", "hibtherm.model", str(path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert run.stdout == ""


# Fits of block data

TEMPS = [110.0 - 5 * index for index in range(31)]


def test_slope_of_a_line():
    values = [68.2e-3 + 0.199e-3 * (temp - 27) for temp in TEMPS]
    assert blocks.anchored_line(TEMPS, values, 68.2e-3) == pytest.approx(0.199e-3, rel=1e-12)


def test_slope_is_held_through_the_anchor():
    # Curvature symmetric about 27 C leaves the slope alone
    values = [68.2e-3 + 0.2e-3 * (temp - 27) + 1e-7 * (temp - 27) ** 2 for temp in [-13.0, 27.0, 67.0]]
    assert blocks.anchored_line([-13.0, 27.0, 67.0], values, 68.2e-3) == pytest.approx(0.2e-3, rel=1e-12)


def test_resistor_coefficients():
    values = [68e3 * (1 + 117e-6 * (temp - 27) + 0.38e-6 * (temp - 27) ** 2) for temp in TEMPS]
    tc1, tc2 = blocks.anchored_quadratic(TEMPS, values, 68e3)
    assert tc1 == pytest.approx(117e-6, rel=1e-9)
    assert tc2 == pytest.approx(0.38e-6, rel=1e-9)


def test_coefficients_need_three_temperatures():
    with pytest.raises(SimulationError):
        blocks.anchored_quadratic([27.0, 90.0], [1.0, 1.1], 1.0)
    with pytest.raises(SimulationError):
        blocks.anchored_line([27.0, 27.0], [1.0, 1.0], 1.0)


def test_delay_coefficient():
    dead = {temp: 12.1e-9 * (1 - 3.16e-3 * (temp - 27)) for temp in (-40.0, 110.0)}
    assert blocks.anchored_tc(list(dead), list(dead.values()), 12.1e-9) == pytest.approx(-3.16e-3, rel=1e-9)


def test_current_gain_of_the_element():
    vsense = 68e-3
    raised = vsense * (1 + 0.12 * math.log(1.2))
    assert blocks.current_gain(vsense, raised, 0.19e-6, 1.2 * 0.19e-6) == pytest.approx(0.12, rel=1e-12)

    # Swapped feeds give the same gain, not its negative
    assert blocks.current_gain(raised, vsense, 1.2 * 0.19e-6, 0.19e-6) == pytest.approx(0.12, rel=0.03)
    with pytest.raises(SimulationError):
        blocks.current_gain(vsense, raised, 0.19e-6, 0.19e-6)
    with pytest.raises(SimulationError):
        blocks.current_gain(-vsense, raised, 0.19e-6, 0.2e-6)


def relaxation_wave(charge_s, dead_s, periods, slope_v_per_s, step_s=0.5e-9, vdd=1.2):
    """Capacitor ramps from 0 V at the given slope, then rests at 0 V for the dead time.

    The output is high while the capacitor charges and low during the dead time,
    so it rises as each ramp starts.
    """
    times, capacitor, output = [], [], []
    period = charge_s + dead_s
    count = int(round(periods * period / step_s))
    for index in range(count + 1):
        time = index * step_s
        phase = (time + 0.5 * dead_s) % period
        charging = phase >= dead_s
        times.append(time)
        capacitor.append(slope_v_per_s * (phase - dead_s) if charging else 0.0)
        output.append(vdd if charging else 0.0)
    return times, output, capacitor


def test_oscillator_timing_known_answer():
    # 0.5 V at 1.024 V/us is 488.28 ns of charging, with 12 ns of dead time
    slope = 1.024e6
    charge = 0.5 / slope
    times, output, capacitor = relaxation_wave(charge, 12e-9, 26, slope)
    current = [1.004e-6] * len(times)
    timing = blocks.oscillator_timing(times, output, capacitor, current, 0.6, 0.5, 2, 20)
    assert timing["period_s"] == pytest.approx(charge + 12e-9, rel=1e-4)
    assert timing["dead_s"] == pytest.approx(12e-9, rel=5e-3)
    assert timing["current_gain_hz_per_a"] == pytest.approx(1 / (charge * 1.004e-6), rel=1e-5)


def test_oscillator_timing_needs_enough_periods():
    times, output, capacitor = relaxation_wave(0.5e-6, 12e-9, 10, 1e6)
    with pytest.raises(SimulationError, match="edges"):
        blocks.oscillator_timing(times, output, capacitor, [1e-6] * len(times), 0.6, 0.5, 2, 20)


def test_oscillator_timing_refuses_a_falling_ramp():
    times, output, capacitor = relaxation_wave(0.5e-6, 12e-9, 26, 1e6)
    inverted = [0.5 - value for value in capacitor]
    with pytest.raises(SimulationError, match="charging"):
        blocks.oscillator_timing(times, output, inverted, [1e-6] * len(times), 0.6, 0.5, 2, 20)


def test_oscillator_timing_refuses_no_current():
    times, output, capacitor = relaxation_wave(0.5e-6, 12e-9, 26, 1e6)
    with pytest.raises(SimulationError, match="current"):
        blocks.oscillator_timing(times, output, capacitor, [0.0] * len(times), 0.6, 0.5, 2, 20)


# Block simulation output

def test_columns_are_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1.1e+02 8.47e-02 1.1e+02 6.88e-02\n 1.05e+02 8.37e-02 1.05e+02 6.87e-02\n")
    scale, (first, second) = blocks.read_columns(path, 2)
    assert scale == [110.0, 105.0]
    assert first == [8.47e-2, 8.37e-2]
    assert second == [6.88e-2, 6.87e-2]


@pytest.mark.parametrize("text, match", [
    ("", "no points"),
    (" 1.1e+02 8.47e-02 1.1e+02\n", "columns"),
    (" 1.1e+02 8.47e-02 1.05e+02 6.88e-02\n", "scale"),
    (" 1.1e+02 nan 1.1e+02 6.88e-02\n", "finite"),
    (" 1.1e+02 8.4x7 1.1e+02 6.88e-02\n", "not a number"),
])
def test_garbled_columns_fail(tmp_path, text, match):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=match):
        blocks.read_columns(path, 2)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        blocks.read_columns(tmp_path / "absent.txt", 2)


def test_noise_raw_file_is_read():
    names, rows = blocks.read_ascii_raw(CASES / "model_noise.raw")
    assert names[4] == "onoise_n.xladder.x0.nr1_body thermal noise"
    assert rows[1][0] == 10.0
    frequency, devices = blocks.device_noise(names, rows)
    assert frequency == [1.0, 10.0, 100.0]
    assert sorted(devices) == ["n.xladder.x0.nr1", "n.xota.x5.nsg13_lv_pmos"]
    assert devices["n.xota.x5.nsg13_lv_pmos"][2] == 4.0e-5
    assert blocks.block_of("n.xota.x5.nsg13_lv_pmos") == "xota"
    assert blocks.block_of("r.ren") == "bench"
    assert blocks.devices_with_noise(devices, "xladder", {"x0"}) == ["n.xladder.x0.nr1"]
    assert blocks.devices_with_noise(devices, "xladder", {"x1"}) == []


def test_truncated_noise_raw_fails(tmp_path):
    text = (CASES / "model_noise.raw").read_text()
    path = tmp_path / "noise.raw"
    path.write_text(text[:text.rindex("4.0e-05")])
    with pytest.raises(SimulationError, match="numbers"):
        blocks.read_ascii_raw(path)
    path.write_text(text.replace("No. Points: 3", "No. Points: three"))
    with pytest.raises(SimulationError, match="header"):
        blocks.read_ascii_raw(path)
    path.write_text(text.replace("\t3.0e-07\n\t3.0e-07\n\t4.0001e-05", "\t3.0e-07\n\tnan\n\t4.0001e-05"))
    with pytest.raises(SimulationError, match="finite"):
        blocks.read_ascii_raw(path)
    with pytest.raises(SimulationError, match="cannot be read"):
        blocks.read_ascii_raw(tmp_path / "absent.raw")


def test_noise_plot_without_devices_fails():
    with pytest.raises(SimulationError, match="device"):
        blocks.device_noise(["frequency", "onoise_spectrum"], [[1.0, 1e-6]])


# Count noise

WINDOW = 4096e-6


def test_white_noise_through_the_window():
    # A window average of white noise has the variance S^2 / (2 T), less the band below 1 Hz
    frequencies = [10 ** (index / 10) for index in range(71)]
    density = [1e-6] * len(frequencies)
    variance = blocks.window_variance(frequencies, density, WINDOW, 1.0, 1e7)
    assert variance == pytest.approx(1e-12 * (1 / (2 * WINDOW) - 1.0), rel=2e-4)


def test_flicker_noise_through_the_window():
    # Compare with a plain sum of sinc^2 / f on a fine grid, and its tail above 20 kHz
    frequencies = [10 ** (index / 20) for index in range(141)]
    density = [1e-4 / math.sqrt(frequency) for frequency in frequencies]
    variance = blocks.window_variance(frequencies, density, WINDOW, 1.0, 1e7)
    step = 0.05
    direct = sum(1e-8 / (1 + (index + 0.5) * step) * blocks.window_weight(1 + (index + 0.5) * step, WINDOW) * step
                 for index in range(int((2e4 - 1) / step)))
    direct += 1e-8 / (4 * (math.pi * WINDOW) ** 2) * (1 / 2e4**2 - 1 / 1e14)
    assert variance == pytest.approx(direct, rel=2e-3)


def test_noise_band_must_lie_in_the_analysis():
    frequencies = [1.0, 10.0, 100.0]
    with pytest.raises(SimulationError):
        blocks.window_variance(frequencies, [1.0, 1.0, 1.0], WINDOW, 0.1, 100.0)
    with pytest.raises(SimulationError):
        blocks.window_variance([10.0, 1.0, 100.0], [1.0, 1.0, 1.0], WINDOW, 1.0, 100.0)


def test_block_variances_add_devices_in_power():
    frequencies = [1.0, 10.0, 100.0]
    devices = {"n.xota.x5.nsg13_lv_pmos": [3e-6] * 3, "n.xota.x11.nsg13_lv_pmos": [4e-6] * 3,
               "n.xladder.x0.nr1": [1e-6] * 3}
    variance = blocks.block_variances(frequencies, devices, WINDOW, 1.0, 100.0)
    ladder = blocks.window_variance(frequencies, [1e-6] * 3, WINDOW, 1.0, 100.0)
    assert variance["xota"] == pytest.approx(25 * ladder, rel=1e-9)
    assert variance["xladder"] == pytest.approx(ladder, rel=1e-12)


def test_count_noise_referral():
    # 1 nA rms on 1 uA, read through 1 MOhm, moves 8000 counts by 0.1 % of the charging share
    sigma = blocks.count_noise((1e-9 * 1e6) ** 2, 1e6, 1e-6, 8000.0, 0.975)
    assert sigma == pytest.approx(8000 * 0.975 * 1e-3, rel=1e-12)
    with pytest.raises(SimulationError):
        blocks.count_noise(1e-6, 1e6, 0.0, 8000.0, 0.975)


# Netlist and mismatch

def ladder_lines(base=4, units=64):
    lines = [".subckt trim_ladder vdda vssa top tap s0 s1 s2 s3 s4 s5"]
    lines += [f"XB{index} b{index + 1} {'vssa' if index == 0 else f'b{index}'} vssa rppd w=2u l=5.78u"
              for index in range(base)]
    lines[-1] = lines[-1].replace(f"b{base} ", "t0 ", 1)
    lines += [f"XU{index} {'top' if index == units - 1 else f't{index + 1}'} t{index} vssa rppd w=2u l=4.055u"
              for index in range(units)]
    lines.append("XMS0 tap s0 t0 vssa sg13_lv_nmos w=0.3u l=0.13u ng=1")
    lines.append(".ends trim_ladder")
    return lines


def cells_netlist():
    return "\n".join([
        "* cells for the mismatch tests",
        ".subckt ptat_element ielem vsense vssa vdda fg",
        "X7 vsense gate ielem vssa sg13_lv_nmos w=2.1e-05 l=4u ng=6 ; M1",
        "X1 vssa gate vsense vssa sg13_lv_nmos w=3.5e-06",
        "+ l=4u ng=1",
        "X8 vssa gate gate vssa sg13_lv_nmos w=3.5e-06 l=4u ng=1",
        "X2 vdda fg gate vssa sg13_lv_nmos w=3e-07 l=10u ng=1",
        "X13 ielem vssa cap_cmim l=18.2u w=18.2u",
        "Cw0 fg gate 9.7e-17",
        ".ends ptat_element",
        ".subckt vi_ota vdda vssa inp inn out iota en",
        "X5 x inp tail vdda sg13_lv_pmos w=2e-06 l=1u ng=2",
        "X11 m inn tail vdda sg13_lv_pmos w=2e-06 l=1u ng=2",
        "X2 m m vssa vssa sg13_lv_nmos w=1e-06 l=2u ng=1",
        "X30 x m vssa vssa sg13_lv_nmos w=1e-06 l=2u ng=1",
        "X3 out x vssa vssa sg13_lv_nmos w=1.2e-05 l=2u ng=12",
        "X42 x enb vssa vssa sg13_lv_nmos w=3e-07 l=0.13u ng=1",
        ".ends vi_ota",
        *ladder_lines(),
        ".subckt pmos_mirror vdda vssa pg iloop iosc icmp iota ielem",
        "X3 vdda pg yl vdda sg13_lv_pmos w=6e-06 l=1u ng=4",
        "X2 iloop pc yl vdda sg13_lv_pmos w=4e-06 l=0.5u ng=2",
        "X24 yo pg vdda vdda sg13_lv_pmos w=6e-06 l=1u ng=4",
        "X33 iosc pc yo vdda sg13_lv_pmos w=4e-06 l=0.5u ng=2",
        "X0 vdda pg yc vdda sg13_lv_pmos w=1.8e-05 l=1u ng=12",
        "X13 icmp pc yc vdda sg13_lv_pmos w=1.2e-05 l=0.5u ng=6",
        "X38 ielem pg vdda vdda sg13_lv_pmos w=4e-06 l=4u ng=1",
        ".ends pmos_mirror",
        ".subckt comparator vdda vssa inp inn out icmp",
        "XMB icmp icmp vssa vssa sg13_lv_nmos w=3u l=1u ng=3",
        "XMT tail icmp vssa vssa sg13_lv_nmos w=3u l=1u ng=3",
        "XMS out icmp vssa vssa sg13_lv_nmos w=1.5u l=1u ng=1",
        "XMN1 x inp tail vssa sg13_lv_nmos w=4u l=0.5u ng=2",
        "XMN2 y inn tail vssa sg13_lv_nmos w=4u l=0.5u ng=2",
        "XMP1 y y vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1",
        "XMP2 x y vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1",
        "XMP3 out x vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1",
        ".ends comparator",
        ".subckt osc_core vssa cap rst",
        "XC1 cap vssa cap_cmim w=25.3u l=25.3u",
        "XMR cap rst vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2",
        ".ends osc_core",
    ]) + "\n"


GM_OVER_ID = {"element": 20.0, "ota_pair": 25.0, "ota_load": 12.0, "mirror": 21.0,
              "comparator_pair": 24.0, "comparator_load": 10.0, "comparator_tail": 15.0}


def test_values_with_suffixes():
    assert mismatch.parse_value("3.5e-06") == 3.5e-6
    assert mismatch.parse_value("4u") == pytest.approx(4e-6)
    assert mismatch.parse_value("2.8meg") == pytest.approx(2.8e6)
    with pytest.raises(mismatch.NetlistError):
        mismatch.parse_value("4uu")


def test_devices_are_found_by_their_nets():
    cells = mismatch.read_subcircuits(cells_netlist())
    upper, lower = mismatch.element_pair(cells)
    assert (upper.name, upper.area_um2, upper.fingers) == ("X7", pytest.approx(84.0), 6)
    assert (lower.name, lower.l) == ("X1", pytest.approx(4e-6))
    pair, loads = mismatch.ota_stage(cells)
    assert [device.name for device in pair] == ["X5", "X11"]
    assert sorted(device.name for device in loads) == ["X2", "X30"]
    pair, loads, tail, bias = mismatch.comparator_stage(cells)
    assert (tail.name, bias.name) == ("XMT", "XMB")
    assert sorted(device.name for device in loads) == ["XMP1", "XMP2"]
    assert mismatch.mirror_leg(cells, "iosc")[0].name == "X24"
    assert mismatch.mirror_leg(cells, "ielem") == (cells["pmos_mirror"].devices[-1], None)
    assert mismatch.timing_capacitor(cells).area_um2 == pytest.approx(640.09)
    path = mismatch.ladder_path(cells, 32)
    assert len(path) == 4 + 32
    assert [[device.name for device in step] for step in path[:4]] == [["XB0"], ["XB1"], ["XB2"], ["XB3"]]


def test_parallel_base_segments_are_one_step():
    text = cells_netlist().replace("XB3 t0 b3", "XB3 t0 b3 vssa rppd w=2u l=5.78u\nXB4 t0 b3")
    cells = mismatch.read_subcircuits(text)
    path = mismatch.ladder_path(cells, 0)
    assert [device.name for device in path[-1]] == ["XB3", "XB4"]
    single = mismatch.segment_sigma(path[0][0])

    # Three single steps and one of half the resistance and half the variance
    expected = math.sqrt(3 * single**2 + 0.25 * single**2 / 2) / 3.5
    assert mismatch.path_sigma(path) == pytest.approx(expected, rel=1e-12)
    unlike = text.replace("XB4 t0 b3 vssa rppd w=2u l=5.78u", "XB4 t0 b3 vssa rppd w=2u l=6u")
    with pytest.raises(mismatch.NetlistError, match="not alike"):
        mismatch.ladder_path(mismatch.read_subcircuits(unlike), 0)


def test_parallel_units_are_one_leg():
    text = cells_netlist().replace(
        "X0 vdda pg yc vdda sg13_lv_pmos w=1.8e-05 l=1u ng=12",
        "\n".join(f"XMMC{index} yc pg vdda vdda sg13_lv_pmos w=6u l=1u ng=4" for index in range(3)))
    main, cascode = mismatch.mirror_leg(mismatch.read_subcircuits(text), "icmp")
    assert (main.w, main.fingers) == (pytest.approx(18e-6), 12)
    assert cascode.name == "X13"
    unlike = text.replace("XMMC2 yc pg vdda vdda sg13_lv_pmos w=6u l=1u", "XMMC2 yc pg vdda vdda sg13_lv_pmos w=6u l=2u")
    with pytest.raises(mismatch.NetlistError, match="alike"):
        mismatch.mirror_leg(mismatch.read_subcircuits(unlike), "icmp")


def test_missing_or_doubled_devices_fail():
    text = cells_netlist()
    with pytest.raises(mismatch.NetlistError, match="osc_core"):
        mismatch.timing_capacitor(mismatch.read_subcircuits(text.replace(".subckt osc_core", ".subckt other")))
    doubled = text.replace("XMN2 y inn", "XMN3 y inp tail vssa sg13_lv_nmos w=4u l=0.5u ng=2\nXMN2 y inn")
    with pytest.raises(mismatch.NetlistError, match="pair device"):
        mismatch.comparator_stage(mismatch.read_subcircuits(doubled))
    broken = text.replace("XU10 t11 t10", "XU10 t11 t99")
    with pytest.raises(mismatch.NetlistError, match="ladder"):
        mismatch.ladder_path(mismatch.read_subcircuits(broken), 32)
    with pytest.raises(mismatch.NetlistError, match="no w"):
        mismatch.read_subcircuits(text.replace("XC1 cap vssa cap_cmim w=25.3u", "XC1 cap vssa cap_cmim"))
    with pytest.raises(mismatch.NetlistError, match=".ends"):
        mismatch.read_subcircuits(text.rsplit(".ends", 1)[0])


def test_pelgrom_spreads():
    cells = mismatch.read_subcircuits(cells_netlist())
    upper, lower = mismatch.element_pair(cells)
    assert mismatch.vth_sigma_v(lower) == pytest.approx(0.0039 / math.sqrt(14.0), rel=1e-12)
    assert mismatch.pair_vth_sigma_v(upper, lower) == pytest.approx(0.0039 * math.sqrt(1 / 84 + 1 / 14), rel=1e-12)

    # Equal segments in series average their spread down by the root of their number
    path = mismatch.ladder_path(cells, 0)
    assert mismatch.path_sigma(path) == pytest.approx(mismatch.segment_sigma(path[0][0]) / 2, rel=1e-12)
    assert mismatch.capacitor_sigma(mismatch.timing_capacitor(cells)) == pytest.approx(0.01 / 25.3, rel=1e-9)


def test_element_spreads_in_weak_inversion():
    cells = mismatch.read_subcircuits(cells_netlist())
    upper, lower = mismatch.element_pair(cells)
    slope, offset = mismatch.element_spreads(upper, lower, 1 / (1.3 * 8.617333e-5 * 300.15))
    sigma = mismatch.pair_vth_sigma_v(upper, lower)
    assert offset == pytest.approx(6 / 7 * sigma / 1.3, rel=1e-9)
    assert slope == pytest.approx(6 / 7 / math.log(7) * mismatch.pair_beta_sigma(upper, lower), rel=1e-12)


def test_spread_needs_every_gm_over_id():
    cells = mismatch.read_subcircuits(cells_netlist())
    spread, parts = mismatch.spread_from_netlist(cells, GM_OVER_ID, 0.5)
    assert spread.vsense_offset_v == pytest.approx(math.hypot(parts["element_offset_v"], parts["ota_offset_v"]))
    assert spread.delay == pytest.approx(math.hypot(parts["comparator_leg"], parts["comparator_tail"]))
    with pytest.raises(ValueError, match="ota_load"):
        mismatch.spread_from_netlist(cells, {**GM_OVER_ID, "ota_load": 0.0}, 0.5)


SPREAD = mismatch.Spread(ptat_slope=1e-3, vsense_offset_v=4e-3, resistance=1e-3, current_gain=0.03, delay=0.06)


def test_monte_carlo_repeats_by_seed():
    first = mismatch.monte_carlo(MEASURED, SPREAD, draws=20, seed=7)
    again = mismatch.monte_carlo(MEASURED, SPREAD, draws=20, seed=7)
    other = mismatch.monte_carlo(MEASURED, SPREAD, draws=20, seed=8)
    assert first == again
    assert first != other
    assert len({draw.slope_code for draw in first}) > 1
    with pytest.raises(ValueError):
        mismatch.monte_carlo(MEASURED, SPREAD, draws=1)


def test_monte_carlo_without_spread_is_the_nominal_trim():
    still = mismatch.Spread(0.0, 0.0, 0.0, 0.0, 0.0)
    draws = mismatch.monte_carlo(MEASURED, still, draws=3)
    result, rows = model.trimmed_transfer(MEASURED)
    assert {draw.slope_code for draw in draws} == {result.slope_code}
    assert draws[0].worst_error_c == pytest.approx(model.worst_error_c(rows), abs=1e-12)


def test_summary_picks_the_worst_in_either_order():
    draws = [mismatch.Draw(20, -7000, 0.2), mismatch.Draw(24, -6990, -0.9), mismatch.Draw(28, -6980, 0.4)]
    for order in (draws, list(reversed(draws))):
        summary = mismatch.summary(order)
        assert summary["worst_c"] == 0.9
        assert summary["mean_c"] == pytest.approx(0.5)
        assert (summary["code_min"], summary["code_max"], summary["refused"]) == (20, 28, 0)


def test_summary_counts_refused_draws():
    draws = [mismatch.Draw(20, -7000, 0.2), mismatch.Draw(None, None, None, "chosen slope code 0"),
             mismatch.Draw(28, -6980, 0.4)]
    assert mismatch.summary(draws)["refused"] == 1
    with pytest.raises(ValueError):
        mismatch.summary(draws[1:2] + draws[:1])


# Reference drift

def test_steady_reference_adds_nothing():
    parameters = model.Parameters.load(CASES / "model_parameters_tt.json")
    assert model.reference_residual_c(parameters) == 0


def test_linear_reference_drift_is_not_trimmed_away():
    parameters = model.Parameters.load(CASES / "model_parameters_tt.json")
    single = model.reference_residual_c(parameters, alpha_per_k=50e-6)
    double = model.reference_residual_c(parameters, alpha_per_k=100e-6)
    assert 0.25 < single < 0.6
    assert double == pytest.approx(2 * single, rel=0.15)


def test_parabolic_reference_drift():
    parameters = model.Parameters.load(CASES / "model_parameters_tt.json")
    assert model.box_parabola(1e-3) == pytest.approx(1e-3 / 75**2)
    residual = model.reference_residual_c(parameters, beta_per_k2=model.box_parabola(1e-3), peak_c=35.0)
    assert 0.25 < residual < 0.6


def test_reference_that_vanishes_fails():
    parameters = model.Parameters.load(CASES / "model_parameters_tt.json")
    with pytest.raises(model.ModelError, match="no reference"):
        model.reference_residual_c(parameters, beta_per_k2=1e-3, peak_c=35.0)
