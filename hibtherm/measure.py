"""Count measurement"""

import re

WINDOW_S = 4096e-6

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({_NUMBER})\s*$")


class SimulationError(RuntimeError):
    pass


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
