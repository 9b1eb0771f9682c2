"""Mismatch spread of the count model"""

import math
import random
import re
from dataclasses import dataclass, replace

from hibtherm import model, trim

BOLTZMANN_OVER_CHARGE = 8.617333e-5


@dataclass(frozen=True)
class Matching:
    vth_v_um: float
    beta_um: float
    width_m: float
    length_m: float


# Kit matching data, IHP SG13G2 ngspice models
# sg13g2_moslv_mismatch.lib, "ngspice mismatch parameters" (sg13g2_lv_*_delvto_mm, _factuo_mm,
# _dw_mm, _dl_mm). sg13g2_moslv_mod_mismatch.lib draws delvto and factuo once for each device with
# these sigmas over sqrt(m w l), w and l in um, and w and l with the absolute sigmas.
MOS_MATCHING = {
    "sg13_lv_nmos": Matching(vth_v_um=0.0039, beta_um=0.005, width_m=4e-9, length_m=2e-9),
    "sg13_lv_pmos": Matching(vth_v_um=0.0022, beta_um=0.0033, width_m=4e-9, length_m=2e-9),
}

# resistors_mod_mismatch.lib, subcircuit rppd, model res_rppd: smm_rsh (% um), smm_w and smm_l
# (um^1.5). R3-CMC draws rsh over sqrt(l w), w over sqrt(l) and l over sqrt(w), all in um.
RPPD_SHEET_PCT_UM = 1.5
RPPD_WIDTH_UM15 = 0.01
RPPD_LENGTH_UM15 = 0.01

# capacitors_mod_mismatch.lib, subcircuit cap_cmim: cap_carea_mm, 1 % over sqrt(w l) in um^2
CMIM_PCT_UM = 1.0

DRAWS = 1000
SEED = 1

_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk]?)$", re.IGNORECASE)
_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
KNOWN_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    w: float
    l: float
    fingers: int

    @property
    def area_um2(self):
        return self.w * self.l * 1e12

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def channel(self):
        return frozenset((self.nodes[0], self.nodes[2]))


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple


def parse_value(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Subcircuits with their transistors, rppd segments and MIM capacitors."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None or len(fields) < 2:
                raise NetlistError(f"unexpected line {line!r}")
            current = (fields[1], tuple(field for field in fields[2:] if "=" not in field), [])
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            subcircuits[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
            continue
        if current is None or head[0] != "x":
            continue

        # Keep the kit's devices
        positional = [field for field in fields[1:] if "=" not in field]
        if not positional or positional[-1] not in KNOWN_MODELS:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        try:
            w = parse_value(parameters["w"])
            l = parse_value(parameters["l"])
            fingers = int(parse_value(parameters.get("ng", "1")))
        except KeyError as error:
            raise NetlistError(f"device {fields[0]} has no {error.args[0]}") from None
        if not (w > 0 and l > 0 and fingers >= 1):
            raise NetlistError(f"device {fields[0]} has a size that is not positive")
        current[2].append(Device(fields[0], tuple(positional[:-1]), positional[-1], w, l, fingers))
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def subcircuit(subcircuits, name):
    try:
        return subcircuits[name]
    except KeyError:
        raise NetlistError(f"the netlist holds no subcircuit {name}") from None


def _one(devices, what):
    devices = list(devices)
    if len(devices) != 1:
        raise NetlistError(f"{len(devices)} devices match {what}, expected one")
    return devices[0]


def _transistors(cell):
    return [device for device in cell.devices if device.model in MOS_MATCHING]


def element_pair(subcircuits):
    """M1 (ielem to vsense) and M2 (vsense to vssa) of ptat_element, which share one gate."""
    cell = subcircuit(subcircuits, "ptat_element")
    ielem, vsense, vssa = cell.ports[:3]
    upper = _one((device for device in _transistors(cell) if device.channel == {ielem, vsense}),
                 "the element's upper device")
    lower = _one((device for device in _transistors(cell)
                  if device.channel == {vsense, vssa} and device.gate == upper.gate),
                 "the element's lower device")
    return upper, lower


def input_stage(cell, plus, minus, rail):
    """Input pair on two ports and the mirror load between its drains and a rail."""
    transistors = _transistors(cell)
    first = _one((device for device in transistors if device.gate == plus), f"the pair device on {plus}")
    second = _one((device for device in transistors if device.gate == minus), f"the pair device on {minus}")
    common = first.channel & second.channel
    if len(common) != 1:
        raise NetlistError(f"the input pair of {cell.name} shares no single source node")
    drains = (first.channel | second.channel) - common
    loads = [device for device in transistors
             if device.channel & drains and rail in device.channel and device.gate in drains]
    if len(loads) != 2:
        raise NetlistError(f"{len(loads)} load devices on the pair of {cell.name}, expected two")
    return (first, second), tuple(loads)


def ota_stage(subcircuits):
    cell = subcircuit(subcircuits, "vi_ota")
    vssa, inp, inn = cell.ports[1], cell.ports[2], cell.ports[3]
    return input_stage(cell, inp, inn, vssa)


def comparator_stage(subcircuits):
    """Pair, loads, tail and bias diode of the comparator."""
    cell = subcircuit(subcircuits, "comparator")
    vdda, vssa, inp, inn = cell.ports[:4]
    bias_port = cell.ports[5]
    pair, loads = input_stage(cell, inp, inn, vdda)
    common = set(pair[0].channel & pair[1].channel)
    tail = _one((device for device in _transistors(cell)
                 if device.gate == bias_port and device.channel & common and vssa in device.channel),
                "the comparator's tail")
    bias = _one((device for device in _transistors(cell)
                 if device.gate == bias_port and device.channel == {bias_port, vssa}),
                "the comparator's bias diode")
    return pair, loads, tail, bias


def _merged(devices, what):
    """Devices in parallel as one of their summed width."""
    devices = list(devices)
    if not devices:
        raise NetlistError(f"no device matches {what}")
    first = devices[0]
    if any((device.model, device.l, device.gate, device.channel) != (first.model, first.l, first.gate, first.channel)
           for device in devices):
        raise NetlistError(f"the devices of {what} are not alike and in parallel")
    return replace(first, w=sum(device.w for device in devices), fingers=sum(device.fingers for device in devices))


def mirror_leg(subcircuits, port):
    """Main device of one mirror leg, under its cascode where it has one.

    A leg drawn as parallel units is returned as one device of their summed width.
    """
    cell = subcircuit(subcircuits, "pmos_mirror")
    vdda, gate = cell.ports[0], cell.ports[2]
    transistors = _transistors(cell)
    direct = [device for device in transistors if device.gate == gate and device.channel == {vdda, port}]
    if direct:
        return _merged(direct, f"the mirror leg on {port}"), None
    cascode = _merged((device for device in transistors if port in device.channel and device.gate != gate),
                      f"the cascode on {port}")
    (inner,) = cascode.channel - {port}
    main = _merged((device for device in transistors if device.gate == gate and device.channel == {vdda, inner}),
                   f"the mirror device under the cascode on {port}")
    return main, cascode


def timing_capacitor(subcircuits):
    cell = subcircuit(subcircuits, "osc_core")
    vssa, cap = cell.ports[0], cell.ports[1]
    return _one((device for device in cell.devices
                 if device.model == "cap_cmim" and set(device.nodes[:2]) == {cap, vssa}),
                "the timing capacitor")


def ladder_path(subcircuits, code, bits=6):
    """rppd steps from vssa up to the tap of one code, each a tuple of segments in parallel.

    The string is walked from vssa to top. Its last 2**bits steps are the
    units, which must be single and alike, and the tap of a code sits that many
    units above the base.
    """
    cell = subcircuit(subcircuits, "trim_ladder")
    vssa, top = cell.ports[1], cell.ports[2]
    segments = [device for device in cell.devices if device.model == "rppd"]
    if not segments:
        raise NetlistError("trim_ladder holds no rppd segments")
    chain = []
    node = vssa
    left = list(segments)
    while node != top:
        step = [device for device in left if node in device.nodes[:2]]
        ends = {end for device in step for end in device.nodes[:2]} - {node}
        if not step or len(ends) != 1:
            raise NetlistError(f"the ladder string branches or stops at {node}")
        if any(device.nodes[0] == device.nodes[1] for device in step):
            raise NetlistError(f"a segment at {node} is shorted")
        if len({(device.w, device.l) for device in step}) != 1:
            raise NetlistError(f"the parallel segments at {node} are not alike")
        for device in step:
            left.remove(device)
        chain.append(tuple(step))
        (node,) = ends
    if left:
        raise NetlistError(f"{len(left)} rppd segments lie off the ladder string")
    units = chain[-2**bits:]
    if (len(chain) <= 2**bits or any(len(step) != 1 for step in units)
            or len({(step[0].w, step[0].l) for step in units}) != 1):
        raise NetlistError("the ladder's top segments are not equal units")
    if not 0 <= code <= 2**bits - 1:
        raise NetlistError(f"code {code} is outside the ladder")
    return chain[:len(chain) - 2**bits + code]


# Spreads of single devices
def vth_sigma_v(device):
    return MOS_MATCHING[device.model].vth_v_um / math.sqrt(device.area_um2)


def beta_sigma(device):
    matching = MOS_MATCHING[device.model]
    return math.sqrt((matching.beta_um / math.sqrt(device.area_um2)) ** 2
                     + (matching.width_m / device.w) ** 2 + (matching.length_m / device.l) ** 2)


def pair_vth_sigma_v(first, second):
    return math.hypot(vth_sigma_v(first), vth_sigma_v(second))


def pair_beta_sigma(first, second):
    return math.hypot(beta_sigma(first), beta_sigma(second))


def segment_sigma(device):
    width_um, length_um = device.w * 1e6, device.l * 1e6
    sheet = RPPD_SHEET_PCT_UM / 100 / math.sqrt(width_um * length_um)
    width = RPPD_WIDTH_UM15 / math.sqrt(length_um) / width_um
    length = RPPD_LENGTH_UM15 / math.sqrt(width_um) / length_um
    return math.sqrt(sheet**2 + width**2 + length**2)


def path_sigma(steps):
    """Relative sigma of a series string of steps, each of equal independent segments in parallel."""
    if not steps:
        raise NetlistError("no segments")
    weights = [step[0].l / step[0].w / len(step) for step in steps]
    spread = math.sqrt(sum((weight * segment_sigma(step[0])) ** 2 / len(step) for weight, step in zip(weights, steps)))
    return spread / sum(weights)


def capacitor_sigma(device):
    return CMIM_PCT_UM / 100 / math.sqrt(device.area_um2)


def mirror_sigma(first, second, gm_over_id):
    """Relative sigma of the current ratio of two mirror devices at one gm/Id."""
    return math.hypot(gm_over_id * pair_vth_sigma_v(first, second), pair_beta_sigma(first, second))


def stage_offset_sigma_v(pair, loads, pair_gm_over_id, load_gm_over_id):
    """Input offset of a pair with a mirror load, first order."""
    load_share = load_gm_over_id / pair_gm_over_id
    return math.sqrt(pair_vth_sigma_v(*pair) ** 2
                     + (load_share * pair_vth_sigma_v(*loads)) ** 2
                     + (pair_beta_sigma(*pair) / pair_gm_over_id) ** 2
                     + (pair_beta_sigma(*loads) / pair_gm_over_id) ** 2)


@dataclass(frozen=True)
class Spread:
    """One-sigma spreads of the parameters under mismatch."""

    ptat_slope: float
    vsense_offset_v: float
    resistance: float
    current_gain: float
    delay: float


def element_spreads(upper, lower, upper_gm_over_id, temp_c=model.REFERENCE_C):
    """Slope and offset spreads of the self-cascode element.

    In weak inversion vsense = UT ln(1 + S (b1/b2) exp(-dVth / (n UT))), with S
    the ratio of the units' W/L. A beta ratio then scales vsense, and a
    threshold difference shifts it by S/(1 + S) dVth / n, where 1/n is UT gm/Id
    of the upper device.
    """
    ratio = (upper.w / upper.l) / (lower.w / lower.l)
    share = ratio / (1 + ratio)
    thermal = BOLTZMANN_OVER_CHARGE * (temp_c + trim.KELVIN)
    slope = share / math.log(1 + ratio) * pair_beta_sigma(upper, lower)
    offset = share * thermal * upper_gm_over_id * pair_vth_sigma_v(upper, lower)
    return slope, offset


def draw(parameters, spread, rng):
    return replace(
        parameters,
        ptat_slope_v_per_k=parameters.ptat_slope_v_per_k * (1 + rng.gauss(0, spread.ptat_slope)),
        vsense_offset_v=parameters.vsense_offset_v + rng.gauss(0, spread.vsense_offset_v),
        resistance_ohm=parameters.resistance_ohm * (1 + rng.gauss(0, spread.resistance)),
        current_gain_hz_per_a=parameters.current_gain_hz_per_a * (1 + rng.gauss(0, spread.current_gain)),
        delay_s=max(0.0, parameters.delay_s * (1 + rng.gauss(0, spread.delay))),
    )


@dataclass(frozen=True)
class Draw:
    """One draw's trim, or the reason it could not be trimmed."""

    slope_code: int | None
    offset: int | None
    worst_error_c: float | None
    refused: str = ""


def monte_carlo(parameters, spread, draws=DRAWS, seed=SEED, temps_c=model.TRANSFER_TEMPS_C):
    """Trim every draw from its own model counts and keep its worst error."""
    if draws < 2:
        raise ValueError("the Monte Carlo needs two or more draws")
    rng = random.Random(seed)
    results = []
    for _ in range(draws):
        sample = draw(parameters, spread, rng)
        try:
            trimmed, rows = model.trimmed_transfer(sample, temps_c)
        except trim.TrimError as error:
            results.append(Draw(None, None, None, str(error)))
            continue
        results.append(Draw(trimmed.slope_code, trimmed.offset, model.worst_error_c(rows)))
    return results


def summary(results):
    """Worst, mean and standard deviation of the trimmed draws' residuals, and their codes."""
    trimmed = [result for result in results if result.refused == ""]
    if len(trimmed) < 2:
        raise ValueError("fewer than two draws could be trimmed")
    residuals = [abs(result.worst_error_c) for result in trimmed]
    mean = sum(residuals) / len(residuals)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in residuals) / (len(residuals) - 1))
    codes = [result.slope_code for result in trimmed]
    return {"worst_c": max(residuals), "mean_c": mean, "sigma_c": sigma, "code_min": min(codes),
            "code_max": max(codes), "refused": len(results) - len(trimmed)}

ROLES = ("element", "ota_pair", "ota_load", "mirror", "comparator_pair", "comparator_load", "comparator_tail")


def devices_to_probe(subcircuits):
    """The devices whose gm/Id the spreads need, by role."""
    upper, _ = element_pair(subcircuits)
    ota_pair, ota_loads = ota_stage(subcircuits)
    comparator_pair, comparator_loads, tail, _ = comparator_stage(subcircuits)
    loop, _ = mirror_leg(subcircuits, "iloop")
    return {"element": ("ptat_element", upper), "ota_pair": ("vi_ota", ota_pair[0]),
            "ota_load": ("vi_ota", ota_loads[0]), "mirror": ("pmos_mirror", loop),
            "comparator_pair": ("comparator", comparator_pair[0]),
            "comparator_load": ("comparator", comparator_loads[0]), "comparator_tail": ("comparator", tail)}


def spread_from_netlist(subcircuits, gm_over_id, reference_v, code=model.REFERENCE_CODE):
    """Parameter spreads from device areas and gm/Id at the operating point.

    gm_over_id maps each of ROLES to gm/Id in 1/V. Returns the Spread and its
    parts by source, as relative sigmas or volts.
    """
    missing = [role for role in ROLES if not gm_over_id.get(role, 0) > 0]
    if missing:
        raise ValueError(f"no positive gm/Id for {', '.join(missing)}")
    upper, lower = element_pair(subcircuits)
    ota_pair, ota_loads = ota_stage(subcircuits)
    comparator_pair, comparator_loads, tail, bias = comparator_stage(subcircuits)
    loop, _ = mirror_leg(subcircuits, "iloop")
    oscillator, _ = mirror_leg(subcircuits, "iosc")
    comparator, _ = mirror_leg(subcircuits, "icmp")

    # Collect each source
    slope, element_offset = element_spreads(upper, lower, gm_over_id["element"])
    parts = {
        "element_slope": slope,
        "element_offset_v": element_offset,
        "ota_offset_v": stage_offset_sigma_v(ota_pair, ota_loads, gm_over_id["ota_pair"], gm_over_id["ota_load"]),
        "ladder": path_sigma(ladder_path(subcircuits, code)),
        "oscillator_leg": mirror_sigma(loop, oscillator, gm_over_id["mirror"]),
        "capacitor": capacitor_sigma(timing_capacitor(subcircuits)),
        "comparator_offset_v": stage_offset_sigma_v(comparator_pair, comparator_loads,
                                                    gm_over_id["comparator_pair"], gm_over_id["comparator_load"]),
        "comparator_leg": mirror_sigma(loop, comparator, gm_over_id["mirror"]),
        "comparator_tail": mirror_sigma(tail, bias, gm_over_id["comparator_tail"]),
    }

    # Combine them into the parameters they move
    spread = Spread(
        ptat_slope=parts["element_slope"],
        vsense_offset_v=math.hypot(parts["element_offset_v"], parts["ota_offset_v"]),
        resistance=parts["ladder"],
        current_gain=math.sqrt(parts["oscillator_leg"] ** 2 + parts["capacitor"] ** 2
                               + (parts["comparator_offset_v"] / reference_v) ** 2),
        delay=math.hypot(parts["comparator_leg"], parts["comparator_tail"]),
    )
    return spread, parts
