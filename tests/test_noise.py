"""Count noise and the noise-aware residual"""

import math

import pytest

from hibtherm import noise
from hibtherm.measure import SimulationError

WINDOW_S = 4096e-6


def flat_spectrum(density, blocks=("xota",)):
    names = ["frequency"] + [f"onoise_n.{block}.x1.nsg13_lv_pmos" for block in blocks] + ["onoise_spectrum"]
    rows = []
    for step in range(0, 10 * 16 + 1):
        frequency = 1e-9 * 10 ** (step / 10)
        rows.append([frequency] + [density] * len(blocks) + [density * math.sqrt(len(blocks))])
    return names, rows


# Relative noise of the window

def test_white_noise_over_the_window():
    density = 1e-3
    sigma, variances = noise.relative_noise(flat_spectrum(density), 1e-6, WINDOW_S)
    expected = math.sqrt(density**2 / (2 * WINDOW_S)) / (noise.TRANSRESISTANCE * 1e-6)
    assert sigma == pytest.approx(expected, rel=0.01)
    assert set(variances) == {"xota"}


def test_relative_noise_falls_with_the_current():
    spectrum = flat_spectrum(1e-3)
    small, _ = noise.relative_noise(spectrum, 1e-6, WINDOW_S)
    large, _ = noise.relative_noise(spectrum, 2e-6, WINDOW_S)
    assert small == pytest.approx(2 * large, rel=1e-9)


def test_blocks_share_the_variance():
    sigma, variances = noise.relative_noise(flat_spectrum(1e-3, ("xota", "xmirror")), 1e-6, WINDOW_S)
    assert variances["xota"] == pytest.approx(variances["xmirror"], rel=1e-9)
    assert sum(variances.values()) == pytest.approx(sigma**2, rel=1e-9)


def test_no_current_fails():
    with pytest.raises(SimulationError, match="not positive"):
        noise.relative_noise(flat_spectrum(1e-3), 0.0, WINDOW_S)


def test_band_outside_the_analysis_fails():
    names, rows = flat_spectrum(1e-3)
    with pytest.raises(SimulationError, match="outside the analysis"):
        noise.relative_noise((names, rows[:-5]), 1e-6, WINDOW_S)


def test_noise_command_ends_on_whole_decades():
    command = noise.noise_command("loop.raw")
    assert "dec 20 1e-09 1e+07 1" in command
    assert "write loop.raw" in command


# Noise carried by the trim

def test_carried_noise_at_the_cold_end():
    assert noise.carried_sigma_c(-40.0, {30.0: 1.0, 90.0: 1.0}, 1.0) == pytest.approx(2.656, abs=0.001)


def test_carried_noise_at_the_insertions():
    insertion = {30.0: 2.0, 90.0: 0.5}
    assert noise.carried_sigma_c(30.0, insertion, 0.0) == pytest.approx(2.0)
    assert noise.carried_sigma_c(90.0, insertion, 0.0) == pytest.approx(0.5)
    assert noise.carried_sigma_c(110.0, {30.0: 1.0, 90.0: 1.0}, 1.0) == pytest.approx(1.700, abs=0.001)


def test_missing_insertion_fails():
    with pytest.raises(ValueError, match="no insertion noise at 90 C"):
        noise.carried_sigma_c(0.0, {30.0: 1.0}, 1.0)


@pytest.mark.parametrize("bad", [-0.1, float("nan"), "0.2"])
def test_garbled_sigma_fails(bad):
    with pytest.raises(ValueError, match="not a finite"):
        noise.carried_sigma_c(0.0, {30.0: 1.0, 90.0: bad}, 1.0)


# Residual with noise

def test_residual_picks_the_worst_either_way():
    errors = {(-40.0, 1.08): 1.0, (110.0, 1.32): -2.0}
    assert noise.noise_residual_c(errors, {(-40.0, 1.08): 0.5, (110.0, 1.32): 0.1}) == pytest.approx(2.5)
    assert noise.noise_residual_c(errors, {(-40.0, 1.08): 0.1, (110.0, 1.32): 0.5}) == pytest.approx(3.5)
    reversed_errors = dict(reversed(list(errors.items())))
    assert noise.noise_residual_c(reversed_errors, {(110.0, 1.32): 0.1, (-40.0, 1.08): 0.5}) == pytest.approx(2.5)


def test_residual_needs_matching_points():
    with pytest.raises(ValueError, match="different points"):
        noise.noise_residual_c({(30.0, 1.2): 0.1}, {(90.0, 1.2): 0.1})
    with pytest.raises(ValueError, match="no trimmed errors"):
        noise.noise_residual_c({}, {})
