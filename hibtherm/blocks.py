"""Block figures of the count model"""

import math

from hibtherm.measure import SimulationError, rising_edges
from hibtherm.model import REFERENCE_C

# Ramp levels as shares of the reference, between which the charging slope is taken
RAMP_LOW = 0.2
RAMP_HIGH = 0.8

# The window's weight is taken exactly up to this many multiples of 1/window, and as
# its mean, 1/(2 (pi f T)^2), above
EXACT_CYCLES = 64
STEPS_PER_CYCLE = 32
GRID_GROWTH = 0.01
LOG_STEPS_PER_DECADE = 400


def _finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: {text!r} is not a finite number")
    return value


def read_columns(path, vectors):
    """Read a wrdata file of several vectors.

    ngspice writes the scale before every vector, so a file of n vectors holds
    2n columns. Returns the scale and one list for each vector.
    """
    try:
        handle = open(path)
    except OSError as error:
        raise SimulationError(f"block output {path} cannot be read: {error}") from None
    scale = []
    columns = [[] for _ in range(vectors)]
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            where = f"{path}, line {number}"
            if len(fields) != 2 * vectors:
                raise SimulationError(f"{where}: {len(fields)} columns, expected {2 * vectors}")
            values = [_finite(field, where) for field in fields]
            if any(values[2 * index] != values[0] for index in range(vectors)):
                raise SimulationError(f"{where}: the vectors disagree on the scale")
            scale.append(values[0])
            for index in range(vectors):
                columns[index].append(values[2 * index + 1])
    if not scale:
        raise SimulationError(f"block output {path} holds no points")
    return scale, columns


def anchored_line(temps_c, values, anchor_value, anchor_c=REFERENCE_C):
    """Least-squares slope of a line held through the value at the anchor."""
    numerator = 0.0
    denominator = 0.0
    for temp_c, value in zip(temps_c, values, strict=True):
        delta = temp_c - anchor_c
        numerator += delta * (value - anchor_value)
        denominator += delta * delta
    if denominator <= 0:
        raise SimulationError("a slope needs temperatures away from the anchor")
    return numerator / denominator


def anchored_quadratic(temps_c, values, anchor_value, anchor_c=REFERENCE_C):
    """Relative coefficients (tc1, tc2) of value = anchor * (1 + tc1 dT + tc2 dT^2)."""
    s11 = s12 = s22 = b1 = b2 = 0.0
    for temp_c, value in zip(temps_c, values, strict=True):
        delta = temp_c - anchor_c
        relative = value / anchor_value - 1
        s11 += delta**2
        s12 += delta**3
        s22 += delta**4
        b1 += delta * relative
        b2 += delta**2 * relative
    determinant = s11 * s22 - s12 * s12
    if determinant <= 1e-12 * s11 * s22 or s11 == 0:
        raise SimulationError("temperature coefficients need three or more distinct temperatures")
    return (b1 * s22 - b2 * s12) / determinant, (s11 * b2 - s12 * b1) / determinant


def anchored_tc(temps_c, values, anchor_value, anchor_c=REFERENCE_C):
    """Relative linear coefficient of value = anchor * (1 + tc dT)."""
    return anchored_line(temps_c, values, anchor_value, anchor_c) / anchor_value


def current_gain(vsense_low, vsense_high, current_low, current_high):
    """(dvsense / d ln I) / vsense from two feeds of the element."""
    if not (vsense_low > 0 and vsense_high > 0 and current_low > 0 and current_high > 0):
        raise SimulationError("the element's two feeds must give positive vsense and current")
    if current_high == current_low:
        raise SimulationError("the element's two feeds carry the same current")
    return (vsense_high - vsense_low) / (vsense_low * math.log(current_high / current_low))


def _mean_over(times, values, start, stop):
    """Time average by the trapezoid rule over the points within start to stop."""
    area = 0.0
    span = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        width = times[index] - times[index - 1]
        share_low = (low - times[index - 1]) / width
        share_high = (high - times[index - 1]) / width
        value_low = values[index - 1] + share_low * (values[index] - values[index - 1])
        value_high = values[index - 1] + share_high * (values[index] - values[index - 1])
        area += 0.5 * (value_low + value_high) * (high - low)
        span += high - low
    if span <= 0:
        raise SimulationError("no samples inside the counted periods")
    return area / span


def oscillator_timing(times, output, capacitor, loop_current, threshold, reference_v, skip, periods):
    """Period, dead time and current gain from one oscillator transient.

    The charging time is the reference over the ramp's slope between RAMP_LOW
    and RAMP_HIGH of the reference, and the dead time is what the period holds
    beyond it (trip delay, reset and release). The current gain is taken
    against the mean ladder-leg current over the counted periods.
    """
    edges = rising_edges(times, output, threshold)
    if len(edges) < skip + periods + 1:
        raise SimulationError(f"{len(edges)} oscillator edges, {skip + periods + 1} needed")
    counted = edges[skip:skip + periods + 1]
    period = (counted[-1] - counted[0]) / periods
    if not period > 0:
        raise SimulationError("oscillator edges out of order")

    # Take the ramp's slope in each counted period
    lows = rising_edges(times, capacitor, RAMP_LOW * reference_v)
    highs = rising_edges(times, capacitor, RAMP_HIGH * reference_v)
    slopes = []
    for start, stop in zip(counted, counted[1:]):
        low = [time for time in lows if start <= time < stop]
        high = [time for time in highs if start <= time < stop]
        if len(low) != 1 or len(high) != 1 or not high[0] > low[0]:
            raise SimulationError(f"no single ramp in the period from {start:.4e} s")
        slopes.append((RAMP_HIGH - RAMP_LOW) * reference_v / (high[0] - low[0]))
    slope = sum(slopes) / len(slopes)

    charge = reference_v / slope
    current = _mean_over(times, loop_current, counted[0], counted[-1])
    if not current > 0:
        raise SimulationError(f"ladder-leg current {current:g} A is not positive")
    dead = period - charge
    if not 0 <= dead < 0.5 * period:
        raise SimulationError(f"the ramp gives {1e9 * charge:.3f} ns of charging in a {1e9 * period:.3f} ns period")
    return {"period_s": period, "charge_s": charge, "dead_s": dead, "current_a": current,
            "current_gain_hz_per_a": 1 / (charge * current)}


def read_ascii_raw(path):
    """Names and points of an ngspice ASCII raw file of real vectors."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SimulationError(f"raw file {path} cannot be read: {error}") from None
    lines = text.split("\n")
    header = {}
    position = 0
    while position < len(lines) and lines[position] not in ("Variables:", "Values:"):
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable and point counts in the header") from None
    if header.get("Flags", "real") != "real":
        raise SimulationError(f"{path}: only real vectors can be read")
    if position >= len(lines) or lines[position] != "Variables:":
        raise SimulationError(f"{path}: no variable list")

    # Split variable lines on tabs, because device noise names hold spaces
    names = []
    for index in range(variables):
        fields = lines[position + 1 + index].split("\t") if position + 1 + index < len(lines) else []
        if len(fields) < 4 or fields[1].strip() != str(index):
            raise SimulationError(f"{path}: variable {index} is unreadable")
        names.append(fields[2])
    position += 1 + variables
    if position >= len(lines) or lines[position] != "Values:":
        raise SimulationError(f"{path}: no values")

    tokens = " ".join(lines[position + 1:]).split()
    expected = points * (variables + 1)
    if len(tokens) != expected:
        raise SimulationError(f"{path}: {len(tokens)} numbers, expected {expected}")
    rows = []
    for point in range(points):
        chunk = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if chunk[0] != str(point):
            raise SimulationError(f"{path}: point {point} is out of order")
        rows.append([_finite(token, f"{path}, point {point}") for token in chunk[1:]])
    return names, rows


def device_noise(names, rows, prefix="onoise_"):
    """Output noise density of each device, from a noise1 plot.

    Each device's total stands beside its parts (a name with a suffix after
    '_'), so a name is a total when no shorter name is its stem.
    """
    if "frequency" not in names:
        raise SimulationError("the noise plot holds no frequency")
    known = set(names)
    frequency = [row[names.index("frequency")] for row in rows]
    devices = {}
    for index, name in enumerate(names):
        if not name.startswith(prefix) or name == prefix + "spectrum":
            continue
        stems = [name[:cut] for cut in range(len(prefix) + 1, len(name)) if name[cut] == "_"]
        if any(stem in known for stem in stems):
            continue
        devices[name[len(prefix):]] = [row[index] for row in rows]
    if not devices:
        raise SimulationError("the noise plot holds no device contributions")
    return frequency, devices


def block_of(device):
    """Instance of the bench that a device belongs to, from its noise name."""
    parts = device.split(".")
    if len(parts) < 3:
        return "bench"
    return parts[1]


def window_weight(frequency_hz, window_s):
    x = math.pi * frequency_hz * window_s
    if x == 0:
        return 1.0
    return (math.sin(x) / x) ** 2


def window_variance(frequencies, densities, window_s, low_hz, high_hz):
    """Variance of a window average of noise with the given density (unit/sqrt(Hz)).

    The density is taken as a power law between the analysis points. The window
    of length T weights the power by sinc^2(pi f T), exactly up to EXACT_CYCLES/T
    and by its mean above, where it swings too fast for the analysis grid.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise SimulationError("a noise density needs two or more points")
    if any(not b > a for a, b in zip(frequencies, frequencies[1:])):
        raise SimulationError("noise frequencies must rise")
    if not frequencies[0] <= low_hz < high_hz <= frequencies[-1] * (1 + 1e-9):
        raise SimulationError(f"the band {low_hz:g} to {high_hz:g} Hz lies outside the analysis")
    if any(density < 0 for density in densities):
        raise SimulationError("a noise density is negative")

    def power(frequency):
        for index in range(1, len(frequencies)):
            if frequency <= frequencies[index] * (1 + 1e-12):
                a, b = frequencies[index - 1], frequencies[index]
                pa, pb = densities[index - 1] ** 2, densities[index] ** 2
                if pa <= 0 or pb <= 0:
                    share = (frequency - a) / (b - a)
                    return pa + share * (pb - pa)
                return pa * (frequency / a) ** (math.log(pb / pa) / math.log(b / a))
        return densities[-1] ** 2

    # Integrate in small steps where the weight swings, on a log grid above. The steps
    # grow by at most GRID_GROWTH at the bottom, where a flicker density changes fast.
    split = min(max(EXACT_CYCLES / window_s, low_hz), high_hz)
    grid = [low_hz]
    while grid[-1] < split:
        grid.append(min(split, grid[-1] + min(1 / (window_s * STEPS_PER_CYCLE), grid[-1] * GRID_GROWTH)))
    total = 0.0
    for left, right in zip(grid, grid[1:]):
        total += 0.5 * (power(left) * window_weight(left, window_s)
                        + power(right) * window_weight(right, window_s)) * (right - left)
    if high_hz > split:
        steps = max(1, math.ceil(math.log10(high_hz / split) * LOG_STEPS_PER_DECADE))
        points = [split * (high_hz / split) ** (step / steps) for step in range(steps + 1)]

        def mean_weighted(frequency):
            return power(frequency) / (2 * (math.pi * frequency * window_s) ** 2)

        for left, right in zip(points, points[1:]):
            total += 0.5 * (mean_weighted(left) + mean_weighted(right)) * (right - left)
    return total


def block_variances(frequencies, devices, window_s, low_hz, high_hz):
    """Window variance of the output noise of each block, from device densities."""
    power = {}
    for device, density in devices.items():
        if len(density) != len(frequencies):
            raise SimulationError(f"device {device} has {len(density)} noise points, expected {len(frequencies)}")
        total = power.setdefault(block_of(device), [0.0] * len(frequencies))
        for index, value in enumerate(density):
            total[index] += value * value
    return {block: window_variance(frequencies, [math.sqrt(value) for value in total], window_s, low_hz, high_hz)
            for block, total in power.items()}


def devices_with_noise(devices, block, names):
    """Devices of one block, among the given device names, whose density is not zero anywhere."""
    found = []
    for device, density in devices.items():
        parts = device.split(".")
        if len(parts) >= 3 and parts[1] == block and parts[2] in names and any(value > 0 for value in density):
            found.append(device)
    return found


def count_noise(variance, transresistance, current_a, counts, charging_share):
    """rms count noise from the variance of the oscillator leg's current, read as a voltage.

    A relative change of the charging current moves the count by the charging
    time's share of the period.
    """
    if not (variance >= 0 and transresistance > 0 and current_a > 0 and counts > 0 and 0 < charging_share <= 1):
        raise SimulationError("count noise needs a variance, a current, a count and a charging share")
    return counts * charging_share * math.sqrt(variance) / transresistance / current_a
