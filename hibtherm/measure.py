"""Count measurement"""

import math
import re

WINDOW_S = 4096e-6
DRIFT_PERIODS = 5

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({_NUMBER})\s*$")


class SimulationError(RuntimeError):
    pass


class TransientStall(SimulationError):
    """A transient that stopped on "timestep too small"."""


def parse_figures(lines, names):
    """Return {name: value} for each wanted name, from `name = number` lines.

    A wanted name that is missing, repeated with another value or not a
    number raises SimulationError, so a failed meas never reads as a value.
    """
    wanted = set(names)
    found = {}
    for line in lines:
        match = _FIGURE.match(line)
        if match is None:
            head = line.split("=")[0].strip()
            if head in wanted:
                raise SimulationError(f"unreadable figure line: {line.strip()!r}")
            continue
        name, value = match.group(1), float(match.group(2))
        if name not in wanted:
            continue
        if name in found and found[name] != value:
            raise SimulationError(f"figure {name} printed twice with different values")
        found[name] = value
    missing = sorted(wanted - found.keys())
    if missing:
        raise SimulationError(f"figures missing from ngspice output: {', '.join(missing)}")
    return found


def read_waveform(path):
    """Read time and value columns written by ngspice's wrdata."""
    times, values = [], []
    try:
        handle = open(path)
    except OSError as error:
        raise SimulationError(f"waveform {path} cannot be read: {error}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                time, value = (float(field) for field in fields[:2])
            except ValueError:
                raise SimulationError(f"{path}, line {number}: not a time and a value: {line.strip()!r}") from None
            if len(fields) != 2 or not (math.isfinite(time) and math.isfinite(value)):
                raise SimulationError(f"{path}, line {number}: not a time and a value: {line.strip()!r}")
            if times and time < times[-1]:
                raise SimulationError(f"{path}, line {number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise SimulationError(f"waveform {path} holds fewer than two points")
    return times, values


def rising_edges(times, values, threshold):
    """Times at which the signal rises through threshold, interpolated."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    edges = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if low < threshold <= high:
            share = (threshold - low) / (high - low)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def period_drift(edges, periods=DRIFT_PERIODS):
    """Relative change of the mean period from the first to the last periods."""
    if len(edges) < 2 * periods + 1:
        raise SimulationError(f"{len(edges)} edges are too few to compare {periods} periods at each end")
    first = (edges[periods] - edges[0]) / periods
    last = (edges[-1] - edges[-1 - periods]) / periods
    if not (first > 0 and last > 0):
        raise SimulationError("edge times out of order")
    return (last - first) / first


def count_from_edges(t_first, t_last, periods, window_s=WINDOW_S):
    """Oscillator count in the window from the times of two rising edges."""
    if periods < 1:
        raise ValueError("at least one period is needed")
    span = t_last - t_first
    if not span > 0:
        raise SimulationError(f"edge times out of order: {t_first} then {t_last}")
    return periods / span * window_s


def worst_error(errors):
    """Signed error of largest size."""
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to judge")
    return max(errors, key=abs)


def resolution_c(points):
    """Worst temperature step of one count between neighbouring temperatures.

    points holds (temperature in C, count) pairs in any order.
    """
    ordered = sorted(points)
    steps = []
    for (temp_low, count_low), (temp_high, count_high) in zip(ordered, ordered[1:]):
        if count_high <= count_low:
            raise SimulationError(f"count does not rise from {temp_low:g} to {temp_high:g} C")
        steps.append((temp_high - temp_low) / (count_high - count_low))
    if not steps:
        raise ValueError("at least two temperatures are needed")
    return max(steps)
