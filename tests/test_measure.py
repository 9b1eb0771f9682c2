"""Count measurement tests"""

import pytest

from hibtherm.measure import SimulationError, count_from_edges, parse_figures, resolution_c, worst_error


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
