"""Count noise of the converter loop"""

import math

from hibtherm import blocks
from hibtherm.measure import SimulationError

# Insertions minutes apart set the lower bound, and the part's life the drift's
BAND_LOW_HZ = 1e-3
BAND_HIGH_HZ = 1e7
DRIFT_LOW_HZ = 3e-9
POINTS_PER_DECADE = 20
ANALYSIS_LOW_HZ = 1e-9

TRANSRESISTANCE = 1e6
RAMP_MIDDLE_V = 0.25
REFERENCE_V = 0.5

LOOP_DECK = """\
* hibtherm converter loop with its oscillator leg held mid-ramp
.include {header}
.include {netlist}
.param code={code}

Vdd vdda 0 dc {{vdd}} ac 1
Ven en_drive 0 {{vdd}}
Ren en_drive en 100

* slope code
Vs0 s0 0 {{vdd*(code-2*floor(code/2))}}
Vs1 s1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vs2 s2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
Vs3 s3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
Vs4 s4 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
Vs5 s5 0 {{vdd*(floor(code/32)-2*floor(code/64))}}

Xelement ielem vsense 0 vdda ielem ptat_element
Xota vdda 0 tap vsense pg iota en vi_ota
Xladder vdda 0 top_leg tap s0 s1 s2 s3 s4 s5 trim_ladder
Vloop top top_leg 0
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda 0 pg top iosc_leg icmp iota ielem pmos_mirror

* read the oscillator leg's current through a noiseless transresistance
Vprobe iosc_leg iosc 0
Vramp iosc 0 {ramp}
Hprobe probe 0 Vprobe {transresistance}

* comparator at its balanced point as the icmp load
Vref vref 0 {reference}
Xcomparator vdda 0 vref vref trip icmp comparator

.options rshunt=1e12
.end
"""


def loop_deck(header, netlist, code):
    return LOOP_DECK.format(header=header, netlist=netlist, code=code, ramp=RAMP_MIDDLE_V,
                            reference=REFERENCE_V, transresistance=TRANSRESISTANCE)


def noise_command(raw_path, low_hz=ANALYSIS_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """ngspice lines that run .noise of the probe and write each device's density.

    A summary count of 1 keeps each device's contribution in the plot. Both
    bounds sit on whole decades, so that the last point lands on high_hz.
    """
    return (f"noise v(probe) vdd dec {POINTS_PER_DECADE} {low_hz:g} {high_hz:g} 1\n"
            f"setplot noise1\nset filetype=ascii\nwrite {raw_path}\nsetplot const")


def relative_noise(noise, probe_a, window_s, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """rms relative noise of the oscillator leg's current over one window, and each block's variance.

    The window average of the current's relative change is what moves a count,
    so a count N carries about N times this figure.
    """
    if not probe_a > 0:
        raise SimulationError(f"oscillator leg current {probe_a!r} A is not positive")
    frequencies, devices = blocks.device_noise(*noise)
    variance = blocks.block_variances(frequencies, devices, window_s, low_hz, high_hz)
    total = sum(variance.values())
    if not total > 0:
        raise SimulationError("the converter loop shows no noise")
    scale = (TRANSRESISTANCE * probe_a) ** 2
    return math.sqrt(total / scale), {block: value / scale for block, value in variance.items()}


def carried_sigma_c(temp_c, insertion_sigma_c, reading_sigma_c, insertions_c=(30.0, 90.0)):
    """rms error of a trimmed reading at temp_c from the noise of the insertions and the reading.

    Errors e_low and e_high at the insertions move the trimmed line so that the
    reading at T is off by e_low (high - T)/(high - low) + e_high (T - low)/(high - low).
    insertion_sigma_c maps each insertion temperature to its rms error.
    """
    low, high = insertions_c
    if not high > low:
        raise ValueError("the insertions must rise")
    try:
        sigma_low = insertion_sigma_c[low]
        sigma_high = insertion_sigma_c[high]
    except KeyError as error:
        raise ValueError(f"no insertion noise at {error.args[0]:g} C") from None
    for sigma in (sigma_low, sigma_high, reading_sigma_c):
        if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
            raise ValueError(f"noise {sigma!r} is not a finite, non-negative rms figure")
    weight_low = (high - temp_c) / (high - low)
    weight_high = (temp_c - low) / (high - low)
    return math.sqrt((weight_low * sigma_low) ** 2 + (weight_high * sigma_high) ** 2 + reading_sigma_c**2)


def noise_residual_c(errors_c, carried_c, sigmas=3.0):
    """Worst |error| + sigmas x carried noise over the judged points.

    errors_c and carried_c map the same keys (temperature and supply) to the
    trimmed error and the rms noise carried there.
    """
    if not errors_c:
        raise ValueError("no trimmed errors to judge")
    if set(errors_c) != set(carried_c):
        raise ValueError("the errors and the noise figures cover different points")
    worst = None
    for key, error in errors_c.items():
        if not math.isfinite(error):
            raise ValueError(f"error {error!r} at {key} is not finite")
        value = abs(error) + sigmas * carried_c[key]
        if worst is None or value > worst:
            worst = value
    return worst
