"""Count measurement tests"""

import pytest

from hibtherm.measure import (
    SimulationError,
    count_from_edges,
    parse_figures,
    period_drift,
    read_waveform,
    resolution_c,
    rising_edges,
    worst_error,
)


# known answers
def test_count_at_two_megahertz():
    period = 0.5e-6
    assert count_from_edges(14e-6, 14e-6 + 20 * period, 20) == pytest.approx(8192.0, abs=1e-6)


def test_count_scales_with_periods():
    assert count_from_edges(0.0, 10e-6, 20) == pytest.approx(2 * count_from_edges(0.0, 10e-6, 10))


def test_swapped_edges_fail():
    with pytest.raises(SimulationError):
        count_from_edges(24e-6, 14e-6, 20)


def test_figures_are_read():
    lines = ["ngspice 3 -> print t_first t_last", "t_first = 1.400000e-05", "t_last = 2.4e-05"]
    assert parse_figures(lines, ["t_first", "t_last"]) == {"t_first": 1.4e-05, "t_last": 2.4e-05}


# missing or garbled input
def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="t_last"):
        parse_figures(["t_first = 1e-5"], ["t_first", "t_last"])


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="unreadable"):
        parse_figures(["t_first = 1.4e-05", "t_last = nan(ind)"], ["t_first", "t_last"])


def test_conflicting_figure_fails():
    with pytest.raises(SimulationError):
        parse_figures(["t_first = 1e-5", "t_first = 2e-5"], ["t_first"])


# worst picks, both orders
@pytest.mark.parametrize("errors", [[0.4, -1.2, 0.9], [0.9, -1.2, 0.4]])
def test_worst_error_keeps_sign(errors):
    assert worst_error(errors) == -1.2


def test_worst_error_needs_values():
    with pytest.raises(ValueError):
        worst_error([])


@pytest.mark.parametrize(
    "points",
    [
        [(-40.0, 6000.0), (-10.0, 6750.0), (30.0, 7850.0)],
        [(30.0, 7850.0), (-10.0, 6750.0), (-40.0, 6000.0)],
    ],
)
def test_resolution_is_the_coarsest_step(points):
    # 30 K over 750 counts is coarser than 40 K over 1100 counts
    assert resolution_c(points) == pytest.approx(0.04)


def test_falling_count_fails():
    with pytest.raises(SimulationError, match="does not rise"):
        resolution_c([(-40.0, 7000.0), (30.0, 6900.0)])


# edges of a written waveform
def square_wave(path, period, cycles, rise=2e-9, high=1.2):
    lines = []
    for cycle in range(cycles):
        start = cycle * period
        lines += [f"{start:.12e} 0", f"{start + rise:.12e} {high}",
                  f"{start + period / 2:.12e} {high}", f"{start + period / 2 + rise:.12e} 0"]
    path.write_text("\n".join(lines) + "\n")


def test_edges_of_two_megahertz(tmp_path):
    wave = tmp_path / "osc.txt"
    square_wave(wave, 0.5e-6, 12)
    edges = rising_edges(*read_waveform(wave), 0.6)

    assert len(edges) == 12
    assert edges[0] == pytest.approx(1e-9)
    assert count_from_edges(edges[1], edges[11], 10) == pytest.approx(8192.0, rel=1e-9)


def test_falling_edges_are_not_counted():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.2, 0.0, 1.2, 1.2, 0.0]
    assert rising_edges(times, values, 0.6) == pytest.approx([1.5])


def test_drift_known_answer():
    steady = [index * 0.5e-6 for index in range(21)]
    slowing = steady[:16] + [steady[15] + (index + 1) * 0.5001e-6 for index in range(5)]

    assert period_drift(steady) == pytest.approx(0.0, abs=1e-12)
    assert period_drift(slowing) == pytest.approx(2e-4, rel=1e-6)
    with pytest.raises(SimulationError, match="out of order"):
        period_drift(slowing[::-1])


def test_drift_needs_edges():
    with pytest.raises(SimulationError, match="too few"):
        period_drift([0.0, 1.0, 2.0])


def test_garbled_waveform_fails(tmp_path):
    wave = tmp_path / "osc.txt"
    wave.write_text("0 0\n1e-9 nan\n")
    with pytest.raises(SimulationError, match="line 2"):
        read_waveform(wave)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot be read"):
        read_waveform(tmp_path / "absent.txt")


def test_backward_time_fails(tmp_path):
    wave = tmp_path / "osc.txt"
    wave.write_text("0 0\n2e-9 1.2\n1e-9 0\n")
    with pytest.raises(SimulationError, match="backwards"):
        read_waveform(wave)
