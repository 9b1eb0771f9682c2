"""Cascoded PMOS mirror layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

LINE = 0.3
TRACK = 0.4
GAP = 0.92

# Drain strip order of the main row, one strip per pair of 1.5 um fingers.
# Every leg has its centroid at the middle of the row.
MAIN_ORDER = ["yc", "yc", "ya", "yc", "yl", "yo", "yo", "yl", "yc", "ya", "yc", "yc"]

# Cascode groups from left to right: (source net, drain net, fingers of 2 um)
CASCODES = [("yc", "icmp", 4), ("yl", "iloop", 2), ("yo", "iosc", 2), ("ya", "iota", 2), ("yc", "icmp", 2)]

ROW_MAIN = 0.0
RAIL = 2.45
Y_TRACKS = {"yl": -0.8, "yo": -1.5, "ya": -2.2, "yc": -2.9}
CASCODE_TOP = -4.7
CASCODE_Y = CASCODE_TOP - 2.0
SOURCE_BAR = CASCODE_TOP + 1.0
OUT_TRACKS = {"iloop": -7.5, "iosc": -8.2, "icmp": -8.9, "iota": -9.6}
NMOS_Y = -9.0
VSS_RAIL = NMOS_Y - 0.65


def line(block, layer, x1, y1, x2, y2):
    block.wire(layer, x1, y1, x2, y2, LINE)


def bar(block, x1, x2, y, width=LINE):
    """Horizontal Metal1 bar whose centre line is y."""
    block.box("Metal1", x1, y - width / 2, x2, y + width / 2)


def active_width(fingers, length):
    """Active width of a kit PMOS or NMOS with the given fingers and gate length in um."""
    return 0.3 + fingers * (length + 0.38)


def tie_dummy(block, dummy, to_y):
    """Join a bare dummy's strips and gate on a Metal1 bar at to_y."""
    dummy.up([0, 1], to_y)
    bar(block, dummy.gate.x - 0.2, dummy.strips[1][1], to_y, TRACK)
    block.box("Metal1", dummy.gate.x - 0.2, dummy.gate.y, dummy.gate.x + 0.2, to_y)


def main():
    block = Block("pmos_mirror")
    tracks = {name: [] for name in list(Y_TRACKS) + list(OUT_TRACKS)}

    # place the main row as dummy, 24 fingers, dummy
    dummy_left = Mos(block, "pmos", "1.5u", "1u", 1, 0.0, ROW_MAIN, bare=True)
    main_x = active_width(1, 1.0) + GAP
    units = Mos(block, "pmos", "36u", "1u", 24, main_x, ROW_MAIN)
    dummy_right = Mos(block, "pmos", "1.5u", "1u", 1, main_x + active_width(24, 1.0) + GAP, ROW_MAIN, bare=True)
    for dummy in (dummy_left, dummy_right):
        tie_dummy(block, dummy, RAIL)

    # take the sources up to the rail and each drain down to its leg's track
    units.up(range(0, 25, 2), RAIL)
    for index, net in enumerate(MAIN_ORDER):
        strip = 2 * index + 1
        units.down([strip], Y_TRACKS[net])
        block.via(units.centre(strip), Y_TRACKS[net], "Metal1", "Metal2")
        tracks[net].append(units.centre(strip))

    # place the bias branch feed and the long element leg beside the left dummy, tops in line with the row
    feed = Mos(block, "pmos", "1.2u", "1u", 1, -2.6, ROW_MAIN + 0.3)
    element = Mos(block, "pmos", "4u", "4u", 1, -2.6 - GAP - active_width(1, 4.0), ROW_MAIN - 2.5)
    for device in (feed, element):
        device.up([0], RAIL)
    line(block, "Metal2", element.gate.x - 1.0, units.gate.y, units.gate.x, units.gate.y)

    # take ielem out to the left edge under the element
    ielem_y = -3.2
    element.down([1], ielem_y)
    block.via(element.centre(1), ielem_y, "Metal1", "Metal2")
    line(block, "Metal2", element.gate.x - 1.0, ielem_y, element.centre(1), ielem_y)

    # place the cascode row under the main row, with a dummy at each end
    span = 2 * (active_width(1, 0.5) + GAP) + GAP * (len(CASCODES) - 1)
    span += sum(active_width(fingers, 0.5) for _, _, fingers in CASCODES)
    x = main_x + active_width(24, 1.0) / 2 - span / 2
    cascode_dummies = [Mos(block, "pmos", "2u", "0.5u", 1, x, CASCODE_Y, bare=True)]
    x += active_width(1, 0.5) + GAP
    cascodes = []
    for source, drain, fingers in CASCODES:
        device = Mos(block, "pmos", f"{2 * fingers}u", "0.5u", fingers, x, CASCODE_Y)
        cascodes.append((device, source, drain))
        x += active_width(fingers, 0.5) + GAP
    cascode_dummies.append(Mos(block, "pmos", "2u", "0.5u", 1, x, CASCODE_Y, bare=True))

    # join each cascode's sources and lift them to their track on Metal3
    for device, source, drain in cascodes:
        sources = range(0, len(device.strips), 2)
        device.up(sources, SOURCE_BAR)
        bar(block, device.strips[0][0], device.strips[-1][1], SOURCE_BAR, TRACK)
        riser = (device.strips[0][0] + device.strips[-1][1]) / 2
        block.via(riser, SOURCE_BAR, "Metal1", "Metal3")
        line(block, "Metal3", riser, SOURCE_BAR, riser, Y_TRACKS[source])
        block.via(riser, Y_TRACKS[source], "Metal2", "Metal3")
        tracks[source].append(riser)

        # take the drains down to the output track
        for strip in range(1, len(device.strips), 2):
            device.down([strip], OUT_TRACKS[drain])
            block.via(device.centre(strip), OUT_TRACKS[drain], "Metal1", "Metal2")
            tracks[drain].append(device.centre(strip))

    # tie the cascode dummies to the rail on Metal3
    for dummy in cascode_dummies:
        tie_dummy(block, dummy, SOURCE_BAR)
        column = dummy.centre(1) - 0.4
        block.via(column, SOURCE_BAR, "Metal1", "Metal3")
        line(block, "Metal3", column, SOURCE_BAR, column, RAIL)
        block.via(column, RAIL, "Metal1", "Metal3")

    # draw the leg tracks
    for name, xs in tracks.items():
        y = Y_TRACKS.get(name, OUT_TRACKS.get(name))
        start = min(xs) - (1.5 if name in OUT_TRACKS else 0.3)
        block.wire("Metal2", start, y, max(xs) + 0.3, y, TRACK)

    # place the headroom diode at the end of the main row, drain down to bx
    headroom_x = main_x + active_width(24, 1.0) + 2 * GAP + active_width(1, 1.0)
    headroom = Mos(block, "pmos", "12u", "1u", 2, headroom_x, ROW_MAIN - 4.5)
    headroom.up([0, 2], RAIL)
    bx_y = headroom.y - 0.6
    headroom.down([1], bx_y)
    bar(block, headroom.gate.x - 0.2, headroom.strips[1][1], bx_y)
    block.via(headroom.gate.x, headroom.gate.y, "Metal2", "Metal3")
    line(block, "Metal3", headroom.gate.x, headroom.gate.y, headroom.gate.x, bx_y)
    block.via(headroom.gate.x, bx_y, "Metal1", "Metal3")

    # place the pc diode under it, source up to bx
    # Its gate contact sits right of the bx via stack to keep Metal2 spacing.
    pc_diode = Mos(block, "pmos", "0.8u", "0.5u", 1, headroom.gate.x + 1.21, bx_y - 1.7)
    pc_diode.up([0], bx_y)
    pc_drain_y = pc_diode.y - 0.6
    pc_diode.down([1], pc_drain_y)
    bar(block, pc_diode.gate.x - 0.2, pc_diode.strips[1][1], pc_drain_y)
    block.via(pc_diode.gate.x, pc_drain_y, "Metal1", "Metal2")

    # place the NMOS pair below the left group, sources down to vssa
    nmos_diode = Mos(block, "nmos", "1u", "2u", 1, -6.0, NMOS_Y)
    nmos_copy = Mos(block, "nmos", "1u", "2u", 1, -2.4, NMOS_Y)
    for device in (nmos_diode, nmos_copy):
        device.down([0], VSS_RAIL)
    line(block, "Metal2", nmos_diode.gate.x, nmos_diode.gate.y, nmos_copy.gate.x, nmos_copy.gate.y)

    # wire nb from the feed drain to the NMOS diode
    nb_y = nmos_diode.gate.y + 0.65
    nmos_diode.up([1], nb_y)
    bar(block, nmos_diode.gate.x - 0.2, feed.centre(1) + 0.08, nb_y)
    block.box("Metal1", nmos_diode.gate.x - 0.2, nmos_diode.gate.y, nmos_diode.gate.x + 0.2, nb_y)
    feed.down([1], nb_y)

    # run pc from the NMOS copy along the cascode gates to the pc diode
    pc_y = cascodes[0][0].gate.y
    nmos_copy.up([1], pc_y)
    block.via(nmos_copy.centre(1), pc_y, "Metal1", "Metal2")
    line(block, "Metal2", nmos_copy.centre(1), pc_y, pc_diode.gate.x, pc_y)
    line(block, "Metal2", pc_diode.gate.x, pc_y, pc_diode.gate.x, pc_drain_y)

    # draw the rails, the well and the ties
    left, right = element.gate.x - 1.3, headroom.strips[-1][1] + 1.4
    block.box("Metal1", left, RAIL - 0.2, right, RAIL + 0.2)
    bar(block, nmos_diode.gate.x - 1.2, nmos_copy.strips[1][1] + 1.5, VSS_RAIL)
    block.box("NWell", left, pc_diode.y - 0.4, right, RAIL + 1.4)
    ntap = block.device("ntap1", w="1u", l="1u")
    for x in (left + 0.4, 10.0, 20.0, 30.0, right - 1.4):
        block.place(ntap, x, RAIL - 0.15)
    ptap = block.device("ptap1", w="0.78u", l="0.78u")
    for x in (nmos_diode.gate.x - 1.1, nmos_copy.strips[1][1] + 0.6):
        block.place(ptap, x, VSS_RAIL - 0.39)

    # label the ports
    block.label("Metal1", "vdda", 20.0, RAIL)
    block.label("Metal1", "vssa", nmos_copy.gate.x, VSS_RAIL)
    block.label("Metal2", "pg", element.gate.x - 0.8, units.gate.y)
    block.label("Metal2", "ielem", element.gate.x - 0.8, ielem_y)
    for name, y in OUT_TRACKS.items():
        block.label("Metal2", name, min(tracks[name]) - 1.3, y)
    block.write()


main()
