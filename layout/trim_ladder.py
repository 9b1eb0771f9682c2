"""Trim ladder layout"""

import re
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import ROOT, Block  # noqa: E402

BITS = 6
TAPS = 1 << BITS
PITCH = 3.0
ROW_GAP = 1.22
LEVEL_PITCH = 4.0
TIE_ROOM = 1.2
BUS_LOW, BUS_HIGH = -1.3, -2.1
LINE = 0.3

# Segments of the base's second row, the rest sitting in the first row with the pair
SECOND_ROW = 27


def segments(netlist):
    """{'XRB': [(w, l) ...], 'XRP': [...], 'XRU': [...]} in index order, from the generated netlist."""
    found = {"XRB": {}, "XRP": {}, "XRU": {}}
    for match in re.finditer(r"^(XR[BPU])(\d+) \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u", netlist, re.M):
        found[match[1]][int(match[2])] = (float(match[3]), float(match[4]))
    return {kind: [rows[index] for index in sorted(rows)] for kind, rows in found.items()}


def resistor_row(block, sizes, y, first=0):
    """Place a row of equal rppd segments with a dummy at each end, from column first."""
    width, length = sizes[0]
    if any(size != (width, length) for size in sizes):
        raise ValueError("the segments of one row must be equal")
    cell = block.device("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0")
    for column in range(first, first + len(sizes) + 2):
        block.place(cell, column * PITCH, y)
    block.dummies += 2
    return width, length


def head_y(y, length, top):
    """Centre of a segment's head contact."""
    return y + length + 0.28 if top else y - 0.28


def bridge(block, first, last, y, length, top, width):
    """Join the heads of columns first to last on Metal1."""
    centre = head_y(y, length, top)
    block.box("Metal1", first * PITCH + 0.02, centre - 0.15, last * PITCH + width - 0.02, centre + 0.15)


def switch(block, source_x, y, mirror, bus_y):
    """One tree switch with its source contact on source_x; returns the drain pad's inner edge."""
    nmos = block.device("nmos", w="0.3u", l="0.13u", ng="1")
    transform = block.place(nmos, source_x + 0.15 if mirror else source_x - 0.15, y, mirror)

    # land the wire from above on the source
    block.box_in(transform, "Metal1", 0.02, 0.0, 0.28, 0.78)
    block.box_in(transform, "Via1", 0.055, 0.50, 0.245, 0.69)
    block.box_in(transform, "Metal2", 0.0, 0.45, 0.30, 0.74)

    # contact the gate below the channel
    block.box_in(transform, "GatPoly", 0.34, -0.63, 0.47, -0.18)
    block.box_in(transform, "GatPoly", 0.255, -0.63, 0.555, -0.33)
    block.box_in(transform, "Cont", 0.325, -0.56, 0.485, -0.40)
    block.box_in(transform, "Metal1", 0.245, -0.66, 0.565, -0.30)
    block.box_in(transform, "Via1", 0.31, -0.575, 0.50, -0.385)
    block.box_in(transform, "Metal2", 0.255, bus_y - y - 0.2, 0.555, -0.33)
    gate_x = (transform * pya.DPoint(0.405, 0)).x
    block.box("Via2", gate_x - 0.095, bus_y - 0.095, gate_x + 0.095, bus_y + 0.095)
    return (transform * pya.DPoint(0.58, 0)).x, gate_x


def tree_level(block, inputs, y):
    """Switch pairs of one level: returns the output x of each pair and the extent of the gate buses."""
    outputs, gates = [], []
    for pair in range(len(inputs) // 2):
        low, high = inputs[2 * pair], inputs[2 * pair + 1]
        left_drain, left_gate = switch(block, low, y, False, y + BUS_LOW)
        right_drain, right_gate = switch(block, high, y, True, y + BUS_HIGH)
        block.box("Metal1", left_drain, y, right_drain, y + 0.3)
        middle = (low + high) / 2
        block.box("Via1", middle - 0.095, y + 0.055, middle + 0.095, y + 0.245)
        outputs.append(middle)
        gates += [left_gate, right_gate]
    return outputs, max(gates) + 0.3


def inverter(block, pmos_x, nmos_x, y):
    """Select inverter: returns the x of its output and input wires."""
    pmos = block.device("pmos", w="0.3u", l="0.13u", ng="1")
    nmos = block.device("nmos", w="0.15u", l="0.13u", ng="1")
    p = block.place(pmos, pmos_x, y)
    n = block.place(nmos, nmos_x, y, mirror=True)

    # contact and join both gates
    block.box_in(p, "GatPoly", 0.34, -0.63, 0.47, -0.18)
    block.box_in(p, "GatPoly", 0.255, -0.63, 0.555, -0.33)
    block.box_in(p, "Cont", 0.325, -0.56, 0.485, -0.40)
    block.box_in(n, "GatPoly", 0.37, -0.63, 0.50, -0.105)
    block.box_in(n, "GatPoly", 0.285, -0.63, 0.585, -0.33)
    block.box_in(n, "Cont", 0.355, -0.56, 0.515, -0.40)
    block.box("Metal1", pmos_x + 0.245, y - 0.66, nmos_x - 0.275, y - 0.30)

    # join the drains
    block.box("Metal1", pmos_x + 0.58, y, nmos_x - 0.64, y + 0.3)
    output_x = pmos_x + 0.95
    input_x = nmos_x - 0.95
    block.box("Via1", output_x - 0.095, y + 0.055, output_x + 0.095, y + 0.245)
    block.box("Via1", input_x - 0.095, y - 0.575, input_x + 0.095, y - 0.385)
    return output_x, input_x


def main():
    netlist = (ROOT / "spice" / "trim_ladder.sp").read_text()
    rows = segments(netlist)
    base_rows = rows["XRP"] + rows["XRB"]
    if len(rows["XRU"]) != TAPS or len(rows["XRP"]) != 2 or len(rows["XRB"]) != TAPS - 2 + SECOND_ROW:
        raise ValueError("spice/trim_ladder.sp holds no complete ladder of 64 units and a base of 89 and a pair")
    if len(set(base_rows + rows["XRU"])) != 1:
        raise ValueError("the base must be built from unit segments")
    print(f"units {len(rows['XRU'])} x {rows['XRU'][0]}, base {len(rows['XRB'])} and a parallel pair")
    block = Block("trim_ladder")
    last = TAPS + 1

    # place the unit row, t0 on top of column 1
    width, unit = resistor_row(block, rows["XRU"], 0.0)
    bridge(block, 1, 1, 0.0, unit, True, width)
    for column in range(2, TAPS, 2):
        bridge(block, column, column + 1, 0.0, unit, True, width)
    for column in range(1, TAPS, 2):
        bridge(block, column, column + 1, 0.0, unit, False, width)

    # place the first base row, the parallel pair in columns 1 and 2 and the string on to column 64
    base_y = unit + ROW_GAP
    resistor_row(block, base_rows[:TAPS], base_y)
    bridge(block, 1, 2, base_y, unit, False, width)
    bridge(block, 1, 3, base_y, unit, True, width)
    for column in range(3, TAPS, 2):
        bridge(block, column, column + 1, base_y, unit, False, width)
    for column in range(4, TAPS, 2):
        bridge(block, column, column + 1, base_y, unit, True, width)
    block.box("Metal1", PITCH + 0.02, head_y(0.0, unit, True), PITCH + width - 0.02, head_y(base_y, unit, False))

    # place the second base row back from column 64 to vssa at column 65 - SECOND_ROW
    second_y = base_y + unit + ROW_GAP
    first = TAPS - SECOND_ROW
    resistor_row(block, base_rows[TAPS:], second_y, first)
    for column in range(TAPS, first + 1, -2):
        bridge(block, column - 1, column, second_y, unit, True, width)
    for column in range(TAPS - 1, first + 1, -2):
        bridge(block, column - 1, column, second_y, unit, False, width)
    block.box("Metal1", TAPS * PITCH + 0.02, head_y(base_y, unit, True), TAPS * PITCH + width - 0.02,
              head_y(second_y, unit, False))

    # tie the string's end and the row's left dummy to a vssa bar above the row
    bar_y = head_y(second_y, unit, True) + 0.75
    for column in (first, first + 1):
        block.box("Metal1", column * PITCH + 0.02, head_y(second_y, unit, True) - 0.15, column * PITCH + width - 0.02,
                  bar_y + 0.15)
    block.box("Metal1", first * PITCH - 0.6, head_y(second_y, unit, False) - 0.15, first * PITCH - 0.3, bar_y + 0.15)
    bridge(block, first, first, second_y, unit, False, width)
    block.box("Metal1", first * PITCH - 0.6, head_y(second_y, unit, False) - 0.15, first * PITCH + 0.3,
              head_y(second_y, unit, False) + 0.15)

    # run the taps down to the tree
    level_ys = [-2.5 - LEVEL_PITCH * bit - (TIE_ROOM if bit > 2 else 0.0) for bit in range(BITS)]
    tie_y = level_ys[2] - 3.2
    # keep the tap wires on the 5 nm grid when the segment width is not
    tap_offset = round(width / 2 / 0.005) * 0.005
    inputs = [(index + 1) * PITCH + tap_offset for index in range(TAPS)]
    # Run every wire over its whole segment, and lay the same strip over both dummies tied to
    # their vssa heads, so that each segment sees the same metal above it.
    top_head = head_y(0.0, unit, True)
    for index, x in enumerate(inputs):
        start = head_y(0.0, unit, index % 2 == 0)
        block.box("Via1", x - 0.095, start - 0.095, x + 0.095, start + 0.095)
        block.box("Metal2", x - LINE / 2, level_ys[0] + 0.45, x + LINE / 2, top_head + 0.145)
    bottom_head = head_y(0.0, unit, False)
    for column in (0, last):
        x = column * PITCH + tap_offset
        block.box("Via1", x - 0.095, bottom_head - 0.095, x + 0.095, bottom_head + 0.095)
        block.box("Metal2", x - LINE / 2, bottom_head - 0.145, x + LINE / 2, top_head + 0.145)

    # build the switch tree, one level per select bit
    levels = []
    for bit, level_y in enumerate(level_ys):
        outputs, bus_end = tree_level(block, inputs, level_y)
        levels.append((level_y, bus_end))
        bottom = level_ys[bit + 1] + 0.45 if bit < BITS - 1 else level_y - 3.0
        for x in outputs:
            block.box("Metal2", x - LINE / 2, bottom, x + LINE / 2, level_y + 0.295)
        inputs = outputs
    tap_x, tap_y = inputs[0], level_ys[-1] - 2.8
    print(f"tree of {BITS} levels, tap at x {tap_x:.2f}")

    # add the select inverters and gate buses
    strap_left = -1.2
    nmos_x = strap_left - 0.4
    pmos_x = nmos_x - 0.87 - 0.62 - 1.3
    well_left, well_right = pmos_x - 2.0, pmos_x + 1.3
    vdda_x = well_left - 0.6
    for bit, (y, bus_end) in enumerate(levels):
        output_x, input_x = inverter(block, pmos_x, nmos_x, y)
        block.box("Metal2", output_x - 0.15, y + BUS_LOW - 0.2, output_x + 0.15, y + 0.295)
        block.box("Via2", output_x - 0.095, y + BUS_LOW - 0.095, output_x + 0.095, y + BUS_LOW + 0.095)
        block.box("Metal3", output_x - 0.2, y + BUS_LOW - 0.15, bus_end, y + BUS_LOW + 0.15)
        block.box("Metal2", input_x - 0.15, y + BUS_HIGH - 0.2, input_x + 0.15, y - 0.33)
        block.box("Via2", input_x - 0.095, y + BUS_HIGH - 0.095, input_x + 0.095, y + BUS_HIGH + 0.095)
        block.box("Metal3", vdda_x, y + BUS_HIGH - 0.15, bus_end, y + BUS_HIGH + 0.15)
        block.label("Metal3", f"s{bit}", vdda_x + 0.2, y + BUS_HIGH)

        # feed the inverter
        block.box("Metal1", vdda_x - 0.3, y, pmos_x + 0.23, y + 0.3)
        block.box("Metal1", nmos_x - 0.23, y, strap_left + 0.3, y + 0.3)
        ntap = block.device("ntap1", w="1u", l="1u")
        block.place(ntap, pmos_x - 1.6, y - 0.35)

    # draw the well, straps and substrate ties
    # Both ends of every dummy go to the vssa straps, so that LVS drops them as shorted.
    top_y = head_y(base_y, unit, True) + 0.15
    bottom_y = levels[-1][0] - 3.0
    block.box("NWell", well_left, bottom_y + 0.3, well_right, levels[0][0] + 1.2)
    block.box("Metal1", vdda_x - 0.3, bottom_y + 0.3, vdda_x + 0.3, levels[0][0] + 1.2)
    right = last * PITCH + width + 1.0
    block.box("Metal1", strap_left - 0.3, bottom_y, strap_left + 0.3, top_y)
    block.box("Metal1", right - 0.3, bottom_y, right + 0.3, bar_y + 0.15)
    block.box("Metal1", first * PITCH - 0.6, bar_y - 0.15, right, bar_y + 0.15)
    for y, row_top in ((0.0, True), (0.0, False), (base_y, True), (base_y, False)):
        centre = head_y(y, unit, row_top)
        block.box("Metal1", strap_left, centre - 0.15, width - 0.02, centre + 0.15)
        block.box("Metal1", last * PITCH + 0.02, centre - 0.15, right, centre + 0.15)
    for row_top in (True, False):
        centre = head_y(second_y, unit, row_top)
        block.box("Metal1", last * PITCH + 0.02, centre - 0.15, right, centre + 0.15)
    ptap = block.device("ptap1", w="0.78u", l="0.78u")
    for x in [well_right + 1.0 + 5.0 * step for step in range(int((right - well_right - 2.0) / 5.0) + 1)]:
        block.place(ptap, x, tie_y)
    block.box("Metal1", well_right + 1.0, tie_y + 0.09, right, tie_y + 0.69)

    # label the ports
    block.label("Metal1", "vssa", strap_left, bottom_y + 1.0)
    block.label("Metal1", "vdda", vdda_x, levels[0][0])
    block.label("Metal1", "top", TAPS * PITCH + tap_offset, head_y(0.0, unit, True))
    block.label("Metal2", "tap", tap_x, tap_y)
    block.write()


main()
