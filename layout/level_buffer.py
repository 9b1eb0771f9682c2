"""Level buffer layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

LINE = 0.3
PAD = 0.6

# Rows: NMOS tops in line, PMOS bottoms in line
NMOS_TOP = 2.5
PMOS_BOTTOM = 3.9
VSSA_Y = 0.0
VDDA_Y = 5.95
VDDA_WIDTH = 0.6

# Track heights
JOIN_Y = 3.4
OUTB_Y = 1.2
INB_Y = 4.4
NAND_Y = 3.4
BIAS_Y = 1.2
BAR_Y = 0.7

# Columns, from the input inverter to the output driver
LEFT, RIGHT = 0.0, 17.4
INPUT_X = 2.2
SINK_X = 3.9
STRETCH_X = 6.5
DELAY_X = 8.5
NAND_B_X = 10.5
NAND_A_X = 12.5
DRIVER_X = 14.5
CAP_X = 8.5
CAP_SIZE = 1.27
STRAP = 1.64


def line(block, layer, x1, y1, x2, y2):
    block.wire(layer, x1, y1, x2, y2, LINE)


def bar(block, x1, x2, y, width=LINE):
    """Horizontal Metal1 bar whose centre line is y."""
    block.box("Metal1", x1, y - width / 2, x2, y + width / 2)


def pad(block, x, y):
    """Metal2 port pad centred on (x, y)."""
    block.box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def pair(block, x, nmos_w, pmos_w, nmos_on_rail=True):
    """An NMOS and a PMOS in one column with their gates joined, PMOS source on the rail."""
    nmos = Mos(block, "nmos", nmos_w, "0.13u", 1, x, NMOS_TOP - float(nmos_w[:-1]))
    pmos = Mos(block, "pmos", pmos_w, "0.13u", 1, x, PMOS_BOTTOM)
    if nmos_on_rail:
        nmos.down([0], VSSA_Y)
    pmos.up([0], VDDA_Y)
    line(block, "Metal2", pmos.gate.x, pmos.gate.y, nmos.gate.x, nmos.gate.y)
    return nmos, pmos


def join_drains(block, nmos, pmos):
    left, right = nmos.strips[1]
    block.box("Metal1", left, NMOS_TOP - 0.05, right, PMOS_BOTTOM + 0.05)
    return nmos.centre(1)


def feed(block, drain_x, gate_x):
    """Metal2 from a drain column to the next gate column."""
    block.via(drain_x, JOIN_Y, "Metal1", "Metal2")
    line(block, "Metal2", drain_x, JOIN_Y, gate_x, JOIN_Y)


def main():
    block = Block("level_buffer")

    # place the input inverter
    input_n, input_p = pair(block, INPUT_X, "1.5u", "1u")
    inb_x = join_drains(block, input_n, input_p)

    # place the sink and the stretch switches
    sink = Mos(block, "nmos", "1u", "1u", 1, SINK_X, NMOS_TOP - 1.0)
    switch_n, switch_p = pair(block, STRETCH_X, "0.3u", "0.3u", nmos_on_rail=False)
    d1_x = join_drains(block, switch_n, switch_p)
    feed(block, inb_x, switch_n.gate.x)

    # join the sink to the switch below the row
    sink.down([0], VSSA_Y)
    sink.down([1], BAR_Y - LINE / 2)
    switch_n.down([0], BAR_Y - LINE / 2)
    bar(block, sink.strips[1][0], switch_n.strips[0][1], BAR_Y)

    # take bias from the left edge to the sink gate
    line(block, "Metal2", LEFT + PAD / 2, BIAS_Y, sink.gate.x, BIAS_Y)
    line(block, "Metal2", sink.gate.x, BIAS_Y, sink.gate.x, sink.gate.y)
    pad(block, LEFT + PAD / 2, BIAS_Y)

    # place the delay inverter, gate on d1
    delay_n, delay_p = pair(block, DELAY_X, "0.5u", "0.3u")
    inbd_x = join_drains(block, delay_n, delay_p)
    feed(block, d1_x, delay_n.gate.x)

    # place the reset NAND, the inbd half next to the delay inverter
    nand_b_n, nand_b_p = pair(block, NAND_B_X, "1u", "1u")
    nand_a_n, nand_a_p = pair(block, NAND_A_X, "1u", "1u", nmos_on_rail=False)
    feed(block, inbd_x, nand_b_n.gate.x)
    nand_b_n.down([1], BAR_Y - LINE / 2)
    nand_a_n.down([0], BAR_Y - LINE / 2)
    bar(block, nand_b_n.strips[1][0], nand_a_n.strips[0][1], BAR_Y)
    outb_x = join_drains(block, nand_a_n, nand_a_p)
    nand_b_p.down([1], NAND_Y - LINE / 2)
    bar(block, nand_b_p.strips[1][0], nand_a_p.strips[1][1], NAND_Y)

    # run inb over to the NAND on Metal3
    # The track runs over the PMOS row, 1 um from the d1 via stack, because inb rises as d1 starts to fall.
    block.via(inb_x, INB_Y, "Metal1", "Metal3")
    block.via(nand_a_n.gate.x, INB_Y, "Metal2", "Metal3")
    line(block, "Metal3", inb_x, INB_Y, nand_a_n.gate.x, INB_Y)

    # place the output driver
    driver_n, driver_p = pair(block, DRIVER_X, "0.5u", "1u")
    out_x = join_drains(block, driver_n, driver_p)
    feed(block, outb_x, driver_n.gate.x)

    # bring in, out and outb to their edge pads, outb below the row
    line(block, "Metal2", LEFT + PAD / 2, JOIN_Y, input_n.gate.x, JOIN_Y)
    pad(block, LEFT + PAD / 2, JOIN_Y)
    feed(block, out_x, RIGHT - PAD / 2)
    pad(block, RIGHT - PAD / 2, JOIN_Y)
    line(block, "Metal2", driver_n.gate.x, driver_n.gate.y, driver_n.gate.x, OUTB_Y)
    line(block, "Metal2", driver_n.gate.x, OUTB_Y, RIGHT - PAD / 2, OUTB_Y)
    pad(block, RIGHT - PAD / 2, OUTB_Y)

    # lift d1 to the top plate
    # The stack sits on the switch drain, so d1 is the drain column, one Metal2 run and the strap.
    block.via(d1_x, JOIN_Y, "Metal1", "Metal5")
    block.box("Metal5", d1_x - 0.4, JOIN_Y - 0.4, d1_x + 0.4, JOIN_Y + 0.4)
    block.box("TopVia1", d1_x - 0.21, JOIN_Y - 0.21, d1_x + 0.21, JOIN_Y + 0.21)
    # Cover the whole top plate, which the kit draws 1.26 um wide below the 1.64 um TopMetal1 width.
    plate_right = CAP_X + max(CAP_SIZE - 0.12, (CAP_SIZE + 1.26) / 2)
    block.box("TopMetal1", d1_x - STRAP / 2, JOIN_Y - STRAP / 2, plate_right, JOIN_Y + STRAP / 2)

    # place the capacitor, bottom plate down to vssa
    cap = block.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    block.place(cap, CAP_X, JOIN_Y - CAP_SIZE / 2)
    plate_x = CAP_X + 0.9
    block.box("Metal5", plate_x - 0.4, VSSA_Y - 0.3, plate_x + 0.4, JOIN_Y - CAP_SIZE / 2)
    block.via(plate_x, VSSA_Y, "Metal1", "Metal5")

    # draw the rails, the well and the ties
    bar(block, LEFT, RIGHT, VSSA_Y, 0.6)
    bar(block, LEFT, RIGHT, VDDA_Y, VDDA_WIDTH)
    # Keep the well under 3 um tall, where the DRC deck would derive a buried layer from it
    # that leaves the well ties' own nBuLay with slivers under 1 um.
    ntap_y = VDDA_Y + VDDA_WIDTH / 2 - 1.0
    block.box("NWell", LEFT, PMOS_BOTTOM - 0.31, RIGHT, ntap_y + 1.24)
    ntap = block.device("ntap1", w="1u", l="1u")
    for x in (LEFT + 0.25, SINK_X, DELAY_X - 1.1, RIGHT - 1.4):
        block.place(ntap, x, ntap_y)
    ptap = block.device("ptap1", w="0.78u", l="0.78u")
    for x in (LEFT + 0.3, INPUT_X + 0.9, NAND_A_X + 1.2, RIGHT - 1.1):
        block.place(ptap, x, VSSA_Y - 0.39)

    # label the ports
    ports = {
        "vdda": ("Metal1", 8.0, VDDA_Y),
        "vssa": ("Metal1", 6.0, VSSA_Y),
        "in": ("Metal2", LEFT + PAD / 2, JOIN_Y),
        "bias": ("Metal2", LEFT + PAD / 2, BIAS_Y),
        "out": ("Metal2", RIGHT - PAD / 2, JOIN_Y),
        "outb": ("Metal2", RIGHT - PAD / 2, OUTB_Y),
    }
    for name, (layer, x, y) in ports.items():
        block.label(layer, name, x, y)
        print(f"port {name} on {layer} at ({x:.2f}, {y:.2f}) um")
    block.write()


main()
