"""PTAT element layout"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

UNIT_W, UNIT_L = "3.5u", "4u"
UNIT_HEIGHT = 3.5
PITCH_X = 5.6
PITCH_Y = 5.7
LINE = 0.3
TRACK = 0.4

# Unit array, bottom row first
# M1 fills the rows below and above M2, which puts its centroid on M2 in both directions.
ARRAY = [
    ["dummy", "dummy", "dummy", "dummy", "dummy"],
    ["dummy", "m1", "m1", "m1", "dummy"],
    ["dummy", "mp", "m2", "dummy", "dummy"],
    ["dummy", "m1", "m1", "m1", "dummy"],
    ["dummy", "dummy", "dummy", "dummy", "dummy"],
]

# Tracks above each row's active, as offsets from its top edge
GATE_OFFSET = 0.33
LOW_OFFSET = 1.0
HIGH_OFFSET = 1.7

# Substrate ring and the columns outside it
LEFT_RAIL = -1.3
RIGHT_RAIL = 4 * PITCH_X + 5.5
BOTTOM_RAIL = -1.21
TOP_RAIL_OFFSET = 1.5
RAIL = 0.6
CORNER_GAP = 0.4
GATE_X = -2.5
IELEM_X = RIGHT_RAIL + 1.1

# Follower below the ring, its source contact under the gate column
FOLLOWER_X = GATE_X - 0.15
FOLLOWER_Y = -3.6

# Capacitor right of the array
CAP_SIZE = 18.2
CAP_X = IELEM_X + 1.6
CAP_Y = 4.0
STRAP_Y = 13.0


def line(block, layer, x1, y1, x2, y2):
    block.wire(layer, x1, y1, x2, y2, LINE)


def bar(block, x1, x2, y, width=TRACK):
    """Horizontal Metal1 bar whose centre line is y."""
    block.box("Metal1", x1, y - width / 2, x2, y + width / 2)


def tie_dummy(block, dummy, to_y):
    """Join a bare dummy's strips and gate on a Metal1 bar at to_y above it."""
    dummy.up([0, 1], to_y)
    bar(block, dummy.gate.x - 0.2, dummy.strips[1][1], to_y)
    block.box("Metal1", dummy.gate.x - 0.2, dummy.gate.y, dummy.gate.x + 0.2, to_y)


def ptap_ring(block, left, right, bottom, top):
    """Substrate ties under the four rails, with a gap at each corner."""
    horizontal = block.device("ptap1", w=f"{right - left + 0.78:.2f}u", l="0.78u")
    block.place(horizontal, left - 0.39, bottom - 0.39)
    block.place(horizontal, left - 0.39, top - 0.39)
    length = top - bottom - 0.78 - 2 * CORNER_GAP
    vertical = block.device("ptap1", w=f"{length:.2f}u", l="0.78u")
    for x in (left, right):
        transform = pya.DTrans(pya.DTrans.R90, x + 0.39, bottom + 0.39 + CORNER_GAP)
        block.top.insert(pya.DCellInstArray(vertical.cell_index(), transform))


def main():
    block = Block("ptat_element")
    units = {}
    for row, names in enumerate(ARRAY):
        for column, name in enumerate(names):
            x, y = column * PITCH_X, row * PITCH_Y
            units[row, column] = Mos(block, "nmos", UNIT_W, UNIT_L, 1, x, y, bare=name == "dummy")
    roles = {name: [(row, column) for (row, column) in units if ARRAY[row][column] == name]
             for name in ("m1", "m2", "mp")}
    centre_row = roles["m2"][0][0]
    print(f"placed {len(units)} units, M1 in {len(roles['m1'])} of them")

    def top(row):
        return row * PITCH_Y + UNIT_HEIGHT

    ielem_low = top(0) + LOW_OFFSET
    vsense_low = top(1) + LOW_OFFSET
    vssa_mid = top(2) + LOW_OFFSET
    vsense_high = top(2) + HIGH_OFFSET
    ielem_high = top(3) + LOW_OFFSET
    top_rail = top(4) + TOP_RAIL_OFFSET
    tracks = {level: [] for level in (ielem_low, vsense_low, vssa_mid, vsense_high, ielem_high)}

    # wire M1 drains outward, sources inward
    # Every active unit has its drain on the left strip, so the current runs the same way in all of them.
    for row, column in roles["m1"]:
        m1 = units[row, column]
        if row < centre_row:
            drain_y, source_y = ielem_low, vsense_low
            m1.down([0], drain_y)
            m1.up([1], source_y)
        else:
            drain_y, source_y = ielem_high, vsense_high
            m1.up([0], drain_y)
            m1.down([1], source_y)
        for strip, y in ((0, drain_y), (1, source_y)):
            block.via(m1.centre(strip), y, "Metal1", "Metal2")
            tracks[y].append(m1.centre(strip))

    # run M2's drain strip between both vsense tracks
    m2 = units[roles["m2"][0]]
    m2.down([0], vsense_low)
    m2.up([0], vsense_high)
    m2.up([1], vssa_mid)
    for strip, y in ((0, vsense_low), (0, vsense_high), (1, vssa_mid)):
        block.via(m2.centre(strip), y, "Metal1", "Metal2")
        tracks[y].append(m2.centre(strip))

    # join the pull-down diode's drain to its gate
    diode = units[roles["mp"][0]]
    diode.up([0], diode.gate.y + 0.2)
    block.box("Metal1", diode.gate.x - 0.2, diode.gate.y - 0.2, diode.strips[0][1], diode.gate.y + 0.2)
    diode.up([1], vssa_mid)
    block.via(diode.centre(1), vssa_mid, "Metal1", "Metal2")
    tracks[vssa_mid].append(diode.centre(1))

    # tie the core dummy through to the right rail
    core_dummy = units[2, 3]
    tie_dummy(block, core_dummy, vssa_mid)
    tie_dummy(block, units[2, 4], vssa_mid)
    bar(block, core_dummy.gate.x - 0.2, RIGHT_RAIL, vssa_mid)
    tap_x = core_dummy.centre(1) - 1.5
    block.via(tap_x, vssa_mid, "Metal1", "Metal2")
    tracks[vssa_mid].append(tap_x)

    # draw the tracks, ielem out to its column
    for y, xs in tracks.items():
        end = IELEM_X if y in (ielem_low, ielem_high) else max(xs) + 0.2
        block.wire("Metal2", min(xs) - 0.2, y, end, y, TRACK)

    # tie the side columns to the rails
    for row in (1, 2, 3):
        left, right = units[row, 0], units[row, 4]
        tie_y = top(row) + LOW_OFFSET
        tie_dummy(block, left, tie_y)
        bar(block, LEFT_RAIL, left.strips[1][1], tie_y)
        if row != 2:
            tie_dummy(block, right, tie_y)
            bar(block, right.gate.x - 0.2, RIGHT_RAIL, tie_y)

    # tie the top row upward
    for column in range(5):
        tie_dummy(block, units[4, column], top_rail)

    # tie the bottom row downward
    # The gate pads come down beside each unit, because M1's drains fill the channel above.
    for column in range(5):
        dummy = units[0, column]
        dummy.down([0, 1], BOTTOM_RAIL)
        block.box("Metal1", dummy.gate.x - 0.2, BOTTOM_RAIL, dummy.gate.x + 0.2, dummy.gate.y + 0.2)

    # draw the rails over substrate ties
    ptap_ring(block, LEFT_RAIL, RIGHT_RAIL, BOTTOM_RAIL, top_rail)
    bar(block, LEFT_RAIL - RAIL / 2, CAP_X + 2.5, BOTTOM_RAIL, RAIL)
    bar(block, LEFT_RAIL - RAIL / 2, RIGHT_RAIL + RAIL / 2, top_rail, RAIL)
    for x in (LEFT_RAIL, RIGHT_RAIL):
        block.box("Metal1", x - RAIL / 2, BOTTOM_RAIL, x + RAIL / 2, top_rail)

    # join the gates on Metal3
    for row in (1, 2, 3):
        y = top(row) + GATE_OFFSET
        ends = [units[place].gate.x for role in roles.values() for place in role if place[0] == row]
        line(block, "Metal2", GATE_X, y, max(ends), y)
        block.via(GATE_X, y, "Metal2", "Metal3")

    # place the follower below the ring
    follower = Mos(block, "nmos", "0.3u", "10u", 1, FOLLOWER_X, FOLLOWER_Y)
    gate_foot = FOLLOWER_Y + 1.2
    follower.up([0], gate_foot)
    block.via(GATE_X, gate_foot, "Metal1", "Metal3")
    line(block, "Metal3", GATE_X, gate_foot, GATE_X, top(3) + GATE_OFFSET)
    vdda_y = FOLLOWER_Y - 0.6
    follower.down([1], vdda_y)
    bar(block, follower.strips[1][0] - 0.6, follower.strips[1][1] + 0.6, vdda_y)
    fg_x = follower.gate.x - 0.8
    line(block, "Metal2", fg_x, follower.gate.y, follower.gate.x, follower.gate.y)

    # join the ielem tracks on Metal3
    for y in (ielem_low, ielem_high):
        block.via(IELEM_X, y, "Metal2", "Metal3")
    line(block, "Metal3", IELEM_X, ielem_low, IELEM_X, ielem_high)

    # place the capacitor, top plate on ielem
    cap = block.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    block.place(cap, CAP_X, CAP_Y)
    block.via(IELEM_X, STRAP_Y, "Metal3", "Metal5")
    block.box("Metal5", IELEM_X - 0.4, STRAP_Y - 0.4, IELEM_X + 0.4, STRAP_Y + 0.4)
    block.box("TopVia1", IELEM_X - 0.21, STRAP_Y - 0.21, IELEM_X + 0.21, STRAP_Y + 0.21)
    block.box("TopMetal1", IELEM_X - 1.0, STRAP_Y - 1.0, CAP_X + 2.0, STRAP_Y + 1.0)

    # take the bottom plate down to the rail
    plate_x = CAP_X + 1.5
    block.box("Metal5", plate_x - 0.5, BOTTOM_RAIL - 0.3, plate_x + 0.5, CAP_Y)
    block.via(plate_x, BOTTOM_RAIL, "Metal1", "Metal5")

    # label the ports
    block.label("Metal1", "vssa", 12.0, BOTTOM_RAIL)
    block.label("Metal2", "vsense", (m2.centre(0) + units[1, 2].centre(1)) / 2, vsense_low)
    block.label("Metal3", "ielem", IELEM_X, (ielem_low + ielem_high) / 2)
    block.label("Metal1", "vdda", follower.centre(1), vdda_y)
    block.label("Metal2", "fg", fg_x, follower.gate.y)
    block.write()


main()
