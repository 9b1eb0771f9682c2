"""Converter start-up layout"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Block, Mos  # noqa: E402

LINE = 0.3
TRACK = 0.38
GAP = 1.45
LEFT, RIGHT = -2.0, 28.0
PAD = 0.7

# Rows from the bottom: vssa rail, load resistor, NMOS row, tracks, PMOS row, vdda rail
VSS_RAIL = (0.0, 0.8)
RES_X, RES_Y = 0.3, 1.5
RES_L = 26.0
NMOS_Y = 3.4
TRACKS = {"released": 5.0, "enb": 5.7, "en": 6.4, "d": 7.1, "db": 7.8, "pg": 8.5}
PMOS_TOP = 11.5
VDD_RAIL = (12.4, 13.4)
WELL = (-1.3, 9.1, 26.7, 13.7)

# Well ties along the vdda rail
# The end ties stay inside the buried layer that the DRC deck derives from the wide well, because
# a tie across its corner leaves a notch narrower than 1 um (NBL.a).
WELL_TIES = (0.3, 6.0, 12.0, 18.0, 24.0)

# Timing capacitor over the middle, its top plate strapped from the d track on the left
CAP_SIZE = 11.5
CAP_X, CAP_Y = 7.6, 1.4
STRAP_X = CAP_X - 1.6


def line(block, layer, x1, y1, x2, y2):
    block.wire(layer, x1, y1, x2, y2, LINE)


def right_of(device, gate_left=True):
    """x of the next device in a row, leaving room for its gate contact on the left."""
    edge = device.strips[-1][1] + 0.07
    return edge + (GAP if gate_left else 0.8)


def main():
    block = Block("vi_startup")
    taps = {net: [] for net in TRACKS}
    ports = []

    def port(layer, name, x, y):
        block.label(layer, name, x, y)
        ports.append((name, layer, x, y))

    def to_track(device, strip, net):
        """Run a drain strip to its net's track and drop a via on it."""
        y = TRACKS[net]
        if y < device.y:
            device.down([strip], y)
        else:
            device.up([strip], y)
        block.via(device.centre(strip), y, "Metal1", "Metal2")
        taps[net].append(device.centre(strip))

    def gate_to_track(device, net):
        """Take a gate contact to its net's track on Metal3."""
        x, y = device.gate.x, device.gate.y
        block.via(x, y, "Metal2", "Metal3")
        line(block, "Metal3", x, y, x, TRACKS[net])
        block.via(x, TRACKS[net], "Metal2", "Metal3")
        taps[net].append(x)

    # place the PMOS row, tops in line under the vdda rail
    def pmos(w, l, height, x, mirror=False):
        return Mos(block, "pmos", w, l, 1, x, PMOS_TOP - height, mirror=mirror)

    enable_p = pmos("0.3u", "0.13u", 0.3, 0.0)
    hold = pmos("1u", "0.13u", 1.0, right_of(enable_p))
    sense = pmos("0.3u", "10u", 0.3, right_of(hold))
    inverter_p = pmos("0.15u", "1u", 0.3, right_of(sense))
    release_p = pmos("0.3u", "0.13u", 0.3, right_of(inverter_p))
    damp = pmos("2u", "0.13u", 2.0, right_of(release_p))
    diode = pmos("6u", "1u", 6.0, right_of(damp, gate_left=False), mirror=True)

    # take the sources up to the rail and the drains down to their tracks
    for device in (enable_p, hold, sense, inverter_p, release_p, damp):
        device.up([0], VDD_RAIL[0] + 0.1)
    to_track(enable_p, 1, "enb")
    to_track(hold, 1, "pg")
    to_track(sense, 1, "d")
    to_track(inverter_p, 1, "db")
    to_track(release_p, 1, "released")

    # join the enable gates, and drop the other gates to their tracks
    line(block, "Metal2", enable_p.gate.x, enable_p.gate.y, hold.gate.x, hold.gate.y)
    gate_to_track(hold, "en")
    gate_to_track(sense, "pg")
    gate_to_track(inverter_p, "d")
    gate_to_track(release_p, "db")
    gate_to_track(damp, "released")

    # join the damping switch to the diode's source, below the switch
    diode_y = damp.y - 0.3
    damp.down([1], diode_y)
    block.box("Metal1", damp.strips[1][0], diode_y - LINE / 2, diode.strips[1][1], diode_y + LINE / 2)

    # tie the diode's gate to its drain, which meets the pg track along its length
    diode.up([0], diode.gate.y + 0.2)
    block.box("Metal1", diode.strips[0][0], diode.gate.y - 0.2, diode.gate.x + 0.2, diode.gate.y + 0.2)
    block.via(diode.centre(0), TRACKS["pg"], "Metal1", "Metal2")
    taps["pg"].append(diode.centre(0))

    # place the NMOS row
    def nmos(w, l, x):
        return Mos(block, "nmos", w, l, 1, x, NMOS_Y)

    load = nmos("0.3u", "0.13u", 0.0)
    enable_n = nmos("0.15u", "0.13u", right_of(load))
    clear = nmos("0.3u", "0.13u", right_of(enable_n))
    pull_lower = nmos("0.3u", "2u", right_of(clear))
    pull_upper = nmos("0.3u", "2u", right_of(pull_lower))
    inverter_n = nmos("0.15u", "0.13u", right_of(pull_upper))
    release_n = nmos("0.15u", "0.13u", right_of(inverter_n))

    # take the sources down to the rail, across the resistor
    for device in (load, enable_n, clear, pull_lower, inverter_n, release_n):
        device.down([0], sum(VSS_RAIL) / 2)
    to_track(enable_n, 1, "enb")
    to_track(clear, 1, "d")
    to_track(pull_upper, 1, "pg")
    to_track(inverter_n, 1, "db")
    to_track(release_n, 1, "released")
    for device, net in ((load, "db"), (enable_n, "en"), (clear, "enb"), (pull_lower, "en"),
                        (pull_upper, "db"), (inverter_n, "d"), (release_n, "db")):
        gate_to_track(device, net)

    # join the pull-down pair below the row
    p1_y = NMOS_Y - 0.4
    pull_lower.down([1], p1_y)
    pull_upper.down([0], p1_y)
    block.box("Metal1", pull_lower.strips[1][0], p1_y - LINE / 2, pull_upper.strips[0][1], p1_y + LINE / 2)

    # place the load resistor straight along the rail, its left head under the load switch's drain
    resistor = block.device("rppd", w="1u", l=f"{RES_L:g}u", b="0")
    shift = RES_X + RES_L + 0.61
    block.top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DTrans.R90, shift, RES_Y)))
    head_y = RES_Y + 0.5
    load.down([1], head_y)
    top_x = shift + 0.28
    block.via(top_x, head_y, "Metal1", "Metal2")
    block.box("Metal2", top_x - 0.2, head_y - LINE / 2, RIGHT, head_y + LINE / 2)
    block.box("Metal2", RIGHT - PAD, head_y - PAD / 2, RIGHT, head_y + PAD / 2)
    port("Metal2", "top", RIGHT - PAD / 2, head_y)

    # draw the tracks, en and pg out to pads on the left edge
    # Tracks are as wide as the via pads, so that two pads side by side leave no Metal2 notch.
    for net, xs in taps.items():
        y = TRACKS[net]
        if net in ("en", "pg"):
            block.wire("Metal2", LEFT + PAD / 2, y, max(xs), y, TRACK)
            block.box("Metal2", LEFT, y - PAD / 2, LEFT + PAD, y + PAD / 2)
            port("Metal2", net, LEFT + PAD / 2, y)
        else:
            block.wire("Metal2", min(xs), y, max(xs), y, TRACK)

    # place the capacitor, top plate on d
    cap = block.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    block.place(cap, CAP_X, CAP_Y)
    strap_y = TRACKS["d"]
    block.via(STRAP_X, strap_y, "Metal2", "Metal5")
    block.box("Metal5", STRAP_X - 0.4, strap_y - 0.4, STRAP_X + 0.4, strap_y + 0.4)
    block.box("TopVia1", STRAP_X - 0.21, strap_y - 0.21, STRAP_X + 0.21, strap_y + 0.21)
    block.box("TopMetal1", STRAP_X - 1.0, strap_y - 1.0, CAP_X + 2.0, strap_y + 1.0)

    # take the bottom plate down to the vssa rail
    plate_x = CAP_X + 1.5
    rail_y = sum(VSS_RAIL) / 2
    block.box("Metal5", plate_x - 0.5, rail_y - 0.3, plate_x + 0.5, CAP_Y)
    block.via(plate_x, rail_y, "Metal1", "Metal5")

    # draw the rails over their ties, and the wells
    block.box("Metal1", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    block.box("Metal1", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    ptap = block.device("ptap1", w=f"{RIGHT - LEFT - 0.6:.2f}u", l="0.78u")
    block.place(ptap, LEFT + 0.3, VSS_RAIL[0] + 0.03)
    ntap = block.device("ntap1", w="1u", l="1u")
    for x in WELL_TIES:
        block.place(ntap, x, VDD_RAIL[0])
    block.box("NWell", *WELL)
    well_left = diode.strips[1][0] - 0.5
    block.box("NWell", well_left, diode.y - 0.4, WELL[2], WELL[1])

    # label the rails
    port("Metal1", "vdda", (LEFT + RIGHT) / 2, sum(VDD_RAIL) / 2)
    port("Metal1", "vssa", (LEFT + RIGHT) / 2, sum(VSS_RAIL) / 2)
    for name, layer, x, y in ports:
        print(f"port {name:4s} {layer} at ({x:.2f}, {y:.2f})")
    block.write()


main()
