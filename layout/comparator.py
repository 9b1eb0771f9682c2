"""Oscillator comparator layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

LINE = 0.3
RAIL = 0.8
PAD = 0.6
LEFT, RIGHT = -1.5, 16.2

# Rows from the bottom: vssa rail, bias NMOS, input pair, loads and second stage, vdda rail
VSSA_Y = 0.0
BIAS_Y = 1.5
BIAS_DRAIN = 3.5
TAIL_Y = 4.3
PAIR_Y = 4.9
X_BAR = 7.1
INN_Y = 7.7
Y_BAR = 8.3
LOAD_DRAIN = 9.1
LOAD_Y = 9.8
VDDA_Y = 11.55

PAIR_X = [0.6, 2.8, 5.8, 8.8, 11.8, 14.9]
LOAD_X = 0.28
LOAD_PITCH = 1.75
BIAS_X = {"XMB": 1.4, "XMS": 7.2, "XMT": 9.8}


def line(block, layer, x1, y1, x2, y2):
    block.wire(layer, x1, y1, x2, y2, LINE)


def bar(block, x1, x2, y):
    """Horizontal Metal1 bar whose centre line is y."""
    block.box("Metal1", x1, y - LINE / 2, x2, y + LINE / 2)


def pad(block, name, x_edge, y, inward):
    """Metal2 port pad on the block edge, labelled with the port name."""
    x_inner = x_edge + inward * PAD
    block.box("Metal2", x_edge, y - PAD / 2, x_inner, y + PAD / 2)
    block.label("Metal2", name, (x_edge + x_inner) / 2, y)
    return name, (x_edge + x_inner) / 2, y


def main():
    block = Block("comparator")
    ports = []

    # place the bias row, sources down to vssa and gates on icmp
    bias = {
        "XMB": Mos(block, "nmos", "3u", "1u", 3, BIAS_X["XMB"], BIAS_Y),
        "XMT": Mos(block, "nmos", "3u", "1u", 3, BIAS_X["XMT"], BIAS_Y),
        "XMS": Mos(block, "nmos", "1.5u", "1u", 1, BIAS_X["XMS"], BIAS_Y - 0.5),
    }
    for device in bias.values():
        count = len(device.strips)
        device.down(range(0, count, 2), VSSA_Y)
        device.up(range(1, count, 2), BIAS_DRAIN)
        bar(block, device.strips[1][0], device.strips[-1][1], BIAS_DRAIN)
    icmp_y = bias["XMB"].gate.y
    line(block, "Metal2", LEFT + 0.3, icmp_y, bias["XMT"].gate.x, icmp_y)
    ports.append(pad(block, "icmp", LEFT, icmp_y, 1))

    # close the icmp diode
    diode_x = bias["XMB"].centre(1)
    block.via(diode_x, BIAS_DRAIN, "Metal1", "Metal2")
    line(block, "Metal2", diode_x, icmp_y, diode_x, BIAS_DRAIN)

    # place the input pair as dummy B A A B dummy, A on inp and B on inn
    # The x side sits in the middle, so that its drain bar, the slow node's wire, is short.
    # Each side is two units of two fingers around a shared drain, which halves the
    # drain junction on x against single-finger units.
    units = []
    for index, x in enumerate(PAIR_X):
        if index in (0, 5):
            units.append(Mos(block, "nmos", "1u", "0.5u", 1, x, PAIR_Y, bare=True))
        else:
            units.append(Mos(block, "nmos", "2u", "0.5u", 2, x, PAIR_Y))
    pair = units[1:5]
    for unit in pair:
        unit.down([0, 2], TAIL_Y)
    bar(block, pair[0].strips[0][0], pair[-1].strips[2][1], TAIL_Y)
    for index, unit in enumerate(pair):
        unit.up([1], X_BAR if index in (1, 2) else Y_BAR)
    bar(block, pair[1].strips[1][0], pair[2].strips[1][1], X_BAR)
    bar(block, pair[0].strips[1][0], pair[3].strips[1][1], Y_BAR)

    # join the tail to XMT's drain
    tail_x = bias["XMT"].centre(1)
    block.box("Metal1", tail_x - 0.08, BIAS_DRAIN, tail_x + 0.08, TAIL_Y)

    # wire the gates, inp below the pair and inn above it
    for unit in (pair[1], pair[2]):
        line(block, "Metal2", unit.gate.x, unit.gate.y, unit.gate.x, TAIL_Y)
    line(block, "Metal2", LEFT + 0.3, TAIL_Y, pair[2].gate.x, TAIL_Y)
    ports.append(pad(block, "inp", LEFT, TAIL_Y, 1))
    for unit in (pair[0], pair[3]):
        line(block, "Metal2", unit.gate.x, unit.gate.y, unit.gate.x, INN_Y)
    line(block, "Metal2", LEFT + 0.3, INN_Y, pair[3].gate.x, INN_Y)
    ports.append(pad(block, "inn", LEFT, INN_Y, 1))

    # tie the pair dummies to vssa
    # The left one drops on Metal1 beside the bias row, the right one on Metal3 across it.
    for dummy in (units[0], units[5]):
        dummy.down([0, 1], TAIL_Y)
        block.box("Metal1", dummy.gate.x - 0.2, TAIL_Y, dummy.gate.x + 0.2, dummy.gate.y)
        bar(block, dummy.gate.x - 0.2, dummy.strips[1][1], TAIL_Y)
    block.box("Metal1", units[0].gate.x - 0.2, VSSA_Y, units[0].gate.x + 0.2, TAIL_Y)
    drop_x = units[5].gate.x
    block.via(drop_x, TAIL_Y, "Metal1", "Metal3")
    line(block, "Metal3", drop_x, VSSA_Y, drop_x, TAIL_Y)
    block.via(drop_x, VSSA_Y, "Metal1", "Metal3")

    # place the loads as dummy XMP1 XMP2 dummy, then XMP3, tops in line
    loads = []
    for index in range(4):
        loads.append(Mos(block, "pmos", "0.4u", "0.13u", 1, LOAD_X + LOAD_PITCH * index, LOAD_Y,
                         bare=index in (0, 3)))
    second = Mos(block, "pmos", "0.6u", "0.13u", 1, LOAD_X + LOAD_PITCH * 4, LOAD_Y - 0.2)
    for dummy in (loads[0], loads[3]):
        dummy.up([0, 1], VDDA_Y)
        block.box("Metal1", dummy.gate.x - 0.2, dummy.gate.y, dummy.gate.x + 0.2, VDDA_Y)
    diode, copy = loads[1], loads[2]
    for device in (diode, copy, second):
        device.up([0], VDDA_Y)
        device.down([1], LOAD_DRAIN)

    # wire y from the pair to the diode and both load gates
    y_x = pair[0].centre(1)
    block.via(y_x, Y_BAR, "Metal1", "Metal3")
    line(block, "Metal3", y_x, Y_BAR, y_x, LOAD_DRAIN)
    block.via(y_x, LOAD_DRAIN, "Metal1", "Metal3")
    bar(block, diode.strips[1][0] - 0.1, y_x, LOAD_DRAIN)
    block.via(diode.centre(1), LOAD_DRAIN, "Metal1", "Metal2")
    line(block, "Metal2", diode.centre(1), LOAD_DRAIN, diode.centre(1), diode.gate.y)
    line(block, "Metal2", diode.gate.x, diode.gate.y, copy.gate.x, copy.gate.y)

    # wire x straight up from the pair to the second-stage gate, and across to the copy's drain
    x_x = second.gate.x
    block.via(x_x, X_BAR, "Metal1", "Metal3")
    line(block, "Metal3", x_x, X_BAR, x_x, second.gate.y)
    block.via(x_x, LOAD_DRAIN, "Metal1", "Metal3")
    block.via(x_x, second.gate.y, "Metal2", "Metal3")
    bar(block, copy.strips[1][0] - 0.1, x_x, LOAD_DRAIN)

    # take out straight down to the sink below and across to the right-hand pad
    out_x = bias["XMS"].centre(1)
    bar(block, second.strips[1][0] - 0.1, out_x + 0.19, LOAD_DRAIN)
    block.via(out_x, LOAD_DRAIN, "Metal1", "Metal3")
    line(block, "Metal3", out_x, LOAD_DRAIN, out_x, BIAS_DRAIN)
    block.via(out_x, BIAS_DRAIN, "Metal1", "Metal3")
    block.wire("Metal2", out_x, LOAD_DRAIN, RIGHT - 0.3, LOAD_DRAIN, 0.2)
    ports.append(pad(block, "out", RIGHT, LOAD_DRAIN, -1))

    # draw the rails
    block.box("Metal1", LEFT, VSSA_Y - RAIL / 2, RIGHT, VSSA_Y + RAIL / 2)
    block.box("Metal1", LEFT, VDDA_Y - RAIL / 2, RIGHT, VDDA_Y + RAIL / 2)

    # draw the well and the ties
    # The well stays under 3 um tall, or the rule deck derives a buried layer from it.
    tap_x = second.strips[1][1] + 1.2
    block.box("NWell", LOAD_X - 1.0, LOAD_Y - 0.51, tap_x + 1.3, VDDA_Y + RAIL / 2 + 0.31)
    ntap = block.device("ntap1", w="1u", l="1u")
    block.place(ntap, tap_x, VDDA_Y - 0.6)
    ptap = block.device("ptap1", w="0.78u", l="0.78u")
    for x in (LEFT + 0.2, 3.0, 6.2, 9.2, 13.3, 15.2):
        block.place(ptap, x, VSSA_Y - 0.39)

    # label the rails
    block.label("Metal1", "vssa", 5.0, VSSA_Y)
    block.label("Metal1", "vdda", 5.0, VDDA_Y)
    ports += [("vssa", 5.0, VSSA_Y), ("vdda", 5.0, VDDA_Y)]

    block.write()
    for name, x, y in ports:
        print(f"port {name} at ({x:.2f}, {y:.2f}) um")


main()
