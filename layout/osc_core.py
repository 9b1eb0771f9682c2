"""Timing capacitor layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

CAP_SIZE = 25.3
CAP_Y = 4.0
PLATE_MARGIN = 0.6
RAIL = 0.6
LINE = 0.3
PAD = 0.6

# Reset switch right of centre, so that rst leaves on the right and cap on the left
SWITCH_X = 20.0
SWITCH_Y = 1.0
CAP_LINE_Y = 3.0

LEFT_EDGE = -3.6
RIGHT_EDGE = CAP_SIZE + 1.2
TRUNK_X = -2.4
STRAP_Y = CAP_Y + CAP_SIZE / 2
PLATE_TIES = (4.0, 12.0)


def pad(block, x_edge, y, side):
    """Metal2 port pad against the block's left or right edge."""
    x_inner = x_edge + PAD if side == "left" else x_edge - PAD
    block.box("Metal2", x_edge, y - PAD / 2, x_inner, y + PAD / 2)


def main():
    block = Block("osc_core")

    # place the reset switch, sources out to the rail and drain in the middle
    switch = Mos(block, "nmos", "2u", "0.13u", 2, SWITCH_X, SWITCH_Y, mirror=True)
    switch.down([0, 2], 0.0)
    switch.up([1], CAP_LINE_Y + 0.2)
    drain_x = switch.centre(1)
    block.via(drain_x, CAP_LINE_Y, "Metal1", "Metal2")

    # take rst out to the right edge
    block.wire("Metal2", switch.gate.x, switch.gate.y, RIGHT_EDGE - PAD / 2, switch.gate.y, LINE)
    pad(block, RIGHT_EDGE, switch.gate.y, "right")

    # take cap out to the left edge, and up the trunk to the top plate
    block.wire("Metal2", LEFT_EDGE + PAD / 2, CAP_LINE_Y, drain_x, CAP_LINE_Y, LINE)
    pad(block, LEFT_EDGE, CAP_LINE_Y, "left")
    block.wire("Metal2", TRUNK_X, CAP_LINE_Y, TRUNK_X, STRAP_Y, LINE)

    # place the capacitor, bottom plate on vssa
    cap = block.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    block.place(cap, 0.0, CAP_Y)

    # strap the top plate out beyond the bottom plate
    block.via(TRUNK_X, STRAP_Y, "Metal2", "Metal5", pad=0.8)
    block.box("TopVia1", TRUNK_X - 0.21, STRAP_Y - 0.21, TRUNK_X + 0.21, STRAP_Y + 0.21)
    block.box("TopMetal1", TRUNK_X - 1.0, STRAP_Y - 1.0, 2.0, STRAP_Y + 1.0)

    # tie the bottom plate down to the rail
    for x in PLATE_TIES:
        block.box("Metal5", x - 0.5, -RAIL / 2, x + 0.5, CAP_Y - PLATE_MARGIN)
        block.via(x, 0.0, "Metal1", "Metal5")

    # draw the rail over a substrate tie
    tie = block.device("ptap1", w=f"{RIGHT_EDGE - LEFT_EDGE - 0.4:.2f}u", l="0.78u")
    block.place(tie, LEFT_EDGE + 0.2, -0.39)
    block.box("Metal1", LEFT_EDGE, -RAIL / 2, RIGHT_EDGE, RAIL / 2)

    # label the ports
    block.label("Metal1", "vssa", 8.0, 0.0)
    block.label("Metal2", "cap", LEFT_EDGE + PAD / 2, CAP_LINE_Y)
    block.label("Metal2", "rst", RIGHT_EDGE - PAD / 2, switch.gate.y)
    print(f"ports: vssa rail y 0, cap ({LEFT_EDGE + PAD / 2:.2f}, {CAP_LINE_Y:.2f}), "
          f"rst ({RIGHT_EDGE - PAD / 2:.2f}, {switch.gate.y:.2f})")
    block.write()


main()
