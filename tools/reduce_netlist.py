#!/usr/bin/env python3
"""Simulation form of an extracted netlist"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

GROUND = "vssa"
SMALLEST_F = 1e-19

_VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
_SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(ValueError):
    pass


def shorted(fields):
    """True for a transistor or resistor whose every terminal is on one net."""
    name = fields[0]
    if name[0] not in "Xx":
        return False
    nodes = [field for field in fields[1:] if "=" not in field][:-1]
    return len(nodes) >= 2 and len(set(nodes)) == 1


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse_value(text, line_number):
    match = _VALUE.match(text)
    if not match or match.group(2).lower() not in _SUFFIX:
        raise NetlistError(f"line {line_number}: {text!r} is not a number")
    return float(match.group(1)) * _SUFFIX[match.group(2).lower()]


def merge_fingers(devices):
    """Merge transistors that sit in parallel into one instance with ng fingers.

    Magic extracts a multi-finger device as one transistor a finger. In parallel
    they equal one device of the summed width with that many fingers, which is how
    the schematic draws them, at a fraction of the CPU time. A finger listed with
    drain and source the other way round has its areas swapped to match.
    """
    groups = {}
    order = []
    for number, fields in devices:
        nodes = fields[1:5]
        model = fields[5]
        parameters = dict(field.split("=", 1) for field in fields[6:])
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, frozenset((drain, source)), parameters.get("l"), parameters.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "values": dict.fromkeys(SUMMED, 0.0),
                           "fingers": 0, "other": {k: v for k, v in parameters.items() if k not in SUMMED + ("ng",)}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        for name in SUMMED:
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
            if source_name in parameters:
                group["values"][name] += parse_value(parameters[source_name], number)
        group["fingers"] += int(parse_value(parameters.get("ng", "1"), number))
    lines = []
    for key in order:
        group = groups[key]
        model, gate, bulk = key[0], key[1], key[2]
        values = " ".join(f"{name}={group['values'][name]:.6g}" for name in SUMMED if group["values"][name] > 0)
        other = " ".join(f"{name}={value}" for name, value in group["other"].items())
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                     f"{values} {other} ng={group['fingers']}".replace("  ", " "))
    return lines


def reduce_netlist(lines, grounded=False):
    """Drop shorted dummies and, where asked, replace every capacitor by one to GROUND per net.

    Returns the lines and the number of devices dropped.

    A dummy with every terminal on one net carries no current and no charge, so
    dropping it changes nothing but the CPU time. A coupling capacitor is added in
    full to both of its nets, as if the other net were still. The ladder's nets
    move only with vsense and its select lines are static, so this holds there,
    and it removes the dense coupling mesh that made each conversion several
    times slower.
    """
    output = []
    dropped = 0
    totals = defaultdict(float)
    transistors = []
    inside = False
    found = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside, found = True, True
            totals.clear()
            transistors = []
            output.append(line)
            continue
        if fields and fields[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            output.extend(merge_fingers(transistors))

            # write the summed capacitors before the end of the cell
            for index, (net, value) in enumerate(sorted(totals.items())):
                if value >= SMALLEST_F:
                    output.append(f"Cg{index} {net} {GROUND} {value:.4e}")
            inside = False
            output.append(line)
            continue
        if inside and fields and shorted(fields):
            dropped += 1
            continue
        if inside and len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            transistors.append((number, fields))
            continue
        if inside and fields and fields[0][0] in "Cc" and grounded:
            if len(fields) < 4:
                raise NetlistError(f"line {number}: capacitor {line.strip()!r} has no value")
            first, second, value = fields[1], fields[2], parse_value(fields[3], number)
            for net, other in ((first, second), (second, first)):
                if net != GROUND and net != other:
                    totals[net] += value
            continue
        output.append(line)
    if not found:
        raise NetlistError("no .subckt in the netlist")
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    return output, dropped


def dummy_count(text):
    """A count given as a number, or read from a file that holds one."""
    if not text.strip().isdigit():
        text = Path(text).read_text()
    text = text.strip()
    if not text.isdigit():
        raise NetlistError(f"dummy count {text!r} is not a whole number")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("--grounded", action="store_true", help="replace coupling capacitors by grounded ones")
    parser.add_argument("--dummies", required=True,
                        help="the number of dummies drawn, or a file that holds it (the layout writes CELL.dummies)")
    arguments = parser.parse_args(argv)
    try:
        expected = dummy_count(arguments.dummies)
        lines = Path(arguments.source).read_text().splitlines()
        result, dropped = reduce_netlist(lines, grounded=arguments.grounded)
        if dropped != expected:
            raise NetlistError(f"{dropped} shorted devices found in {arguments.source}, {expected} dummies drawn")
    except (OSError, NetlistError) as error:
        print(f"reduce_netlist: error: {error}", file=sys.stderr)
        return 2
    Path(arguments.target).write_text("\n".join(result) + "\n")
    devices = sum(1 for line in result if line[:1] in "Xx")
    print(f"reduce_netlist: wrote {arguments.target} with {devices} devices, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
