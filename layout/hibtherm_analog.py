"""Analog top layout"""

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import LAYERS, LABEL_TYPE, METALS, ROOT, Block  # noqa: E402

SIGNAL = 0.4
SHIELD = 0.6
POWER = 2.0

# Power trunks on the left edge, Metal4
VSSA_X = 1.5
VDDA_X = 4.5
LEFT = 8.0


class Leaf:
    """A drawn leaf placed with the lower left corner of its box at (x, y), flipped upside down or left to right on request."""

    def __init__(self, block, name, x, y, flip=False, turn=False):
        source = pya.Layout()
        source.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        top = source.top_cell()
        cell = block.layout.create_cell(name)
        cell.copy_tree(top)
        mirror = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.M90 if turn else pya.DTrans.R0)
        box = mirror * top.dbbox()
        self.transform = pya.DTrans(x - box.left, y - box.bottom) * mirror
        block.top.insert(pya.DCellInstArray(cell.cell_index(), self.transform))
        self.name = name
        self.left, self.bottom = x, y
        self.right, self.top = x + box.width(), y + box.height()
        self.ports = {}
        self.shapes = {}
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
            region = pya.Region(top.begin_shapes_rec(source.layer(*LAYERS[metal])))
            self.shapes[metal] = region.merged().transformed(pya.ICplxTrans(pya.DCplxTrans(self.transform), source.dbu))
        for layer_index in source.layer_indexes():
            info = source.get_info(layer_index)
            if info.datatype != LABEL_TYPE:
                continue
            metal = next(name for name, spec in LAYERS.items() if spec[0] == info.layer)
            for shape in top.shapes(layer_index).each():
                if shape.is_text():
                    point = self.transform * pya.DPoint(shape.text.x * source.dbu, shape.text.y * source.dbu)
                    self.ports[shape.text.string] = (point.x, point.y, metal)

    def port(self, name, upto=None):
        """A port, or the point of its own shape nearest the label from which a via stack to upto is clear."""
        x, y, metal = self.ports[name]
        if upto is None or upto == metal:
            return x, y, metal
        label = pya.Point(round(x * 1000), round(y * 1000))
        piece = next(polygon for polygon in self.shapes[metal].each() if polygon.inside(label))
        above = METALS[METALS.index(metal) + 1:METALS.index(upto) + 1]
        candidates = []
        others = self.shapes[metal] - pya.Region(piece)
        box = piece.bbox()
        for ix in range(box.left, box.right + 1, 50):
            for iy in range(box.bottom, box.top + 1, 50):
                point = pya.Point(ix, iy)
                if not piece.inside(point):
                    continue
                keep_out = pya.Region(pya.Box(point, point).enlarged(190 + 230, 190 + 230))
                if (keep_out & others).is_empty() and all((keep_out & self.shapes[layer]).is_empty() for layer in above):
                    candidates.append(((ix - label.x) ** 2 + (iy - label.y) ** 2, ix, iy))
        if not candidates:
            raise RuntimeError(f"no clear via stack on {self.name}.{name} up to {upto}")
        _, ix, iy = min(candidates)
        return ix / 1000, iy / 1000, metal

    def local(self, x, y, metal):
        """A point given in the leaf's own coordinates."""
        point = self.transform * pya.DPoint(x, y)
        return point.x, point.y, metal


class Top(Block):
    """The analog top: leaves, straight wires and via stacks."""

    def run(self, layer, x1, y1, x2, y2, width=SIGNAL):
        self.wire(layer, x1, y1, x2, y2, width)

    def route(self, start, points, end=None, width=SIGNAL):
        """Run from start through points (x, y, layer of the run that arrives there), then drop to end.

        start and end are (x, y, metal), a port or a point on a run already drawn; end lies on the
        last point.
        """
        path = [start] + list(points)
        for (x1, y1, _), (x2, y2, layer) in zip(path, path[1:]):
            if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
                raise ValueError(f"run from ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f}) is not straight")
            self.run(layer, x1, y1, x2, y2, width)
        self.stack(start[0], start[1], start[2], path[1][2])
        for before, after in zip(path[1:], path[2:]):
            self.stack(before[0], before[1], before[2], after[2])
        if end:
            self.stack(end[0], end[1], path[-1][2], end[2])

    def stack(self, x, y, lower, upper):
        low, high = sorted((lower, upper), key=METALS.index)
        if low != high:
            self.via(x, y, low, high)


def main():
    top = Top("hibtherm_analog")

    # place the rows: oscillator and mirror at the bottom, converter in the middle, ladder on top
    row_b = 10.0
    startup = Leaf(top, "vi_startup", LEFT + 14.0, row_b)
    mirror = Leaf(top, "pmos_mirror", startup.right + 18.0, row_b, flip=True)
    comparator = Leaf(top, "comparator", mirror.right + 6.0, row_b)
    buffer = Leaf(top, "level_buffer", comparator.right + 6.0, row_b)
    osc = Leaf(top, "osc_core", buffer.right + 6.0, row_b, turn=True)
    ota = Leaf(top, "vi_ota", 80.0, 64.0)
    ptat = Leaf(top, "ptat_element", LEFT + 2.0, ota.top - 32.62)
    c2 = ota.top + 2.0
    ladder = Leaf(top, "trim_ladder", LEFT + 2.0, c2 + 12.0)
    width = ladder.right + 9.0
    height = ladder.top + 8.0
    c1 = 42.0

    # draw the power trunks on both sides, joined below and above the rows
    vssa_r, vdda_r = width - 1.5, width - 4.5
    for x in (VSSA_X, VDDA_X, vssa_r, vdda_r):
        top.run("Metal4", x, 1.0, x, height - 1.0, POWER)
    for y, (left, right) in ((2.0, (VSSA_X, vssa_r)), (5.0, (VDDA_X, vdda_r)),
                             (height - 5.0, (VDDA_X, vdda_r)), (height - 2.0, (VSSA_X, vssa_r))):
        top.run("Metal3", left, y, right, y, POWER)
        for x in (left, right):
            top.via(x, y, "Metal3", "Metal4", pad=1.0)

    def to_trunk(port, trunk_x, y=None):
        """Take a supply port along Metal4 to y, then along Metal3 to a trunk."""
        x, _, _ = port
        y = port[1] if y is None else y
        points = ([(x, y, "Metal4")] if y != port[1] else []) + [(trunk_x, y, "Metal3")]
        top.route(port, points, width=1.0)
        top.via(trunk_x, y, "Metal3", "Metal4", pad=1.0)

    # join the blocks' supplies
    to_trunk(ladder.port("vdda", "Metal3"), VDDA_X)
    to_trunk(ptat.port("vdda", "Metal4"), VDDA_X, ptat.bottom - 3.0)
    to_trunk(ptat.port("vssa", "Metal4"), VSSA_X, ptat.bottom - 5.0)
    to_trunk(ota.port("vdda", "Metal4"), vdda_r, ota.top + 1.0)
    to_trunk(mirror.port("vdda", "Metal4"), VDDA_X, 5.0)
    to_trunk(osc.port("vssa", "Metal4"), VSSA_X, 2.0)

    # shield vsense and tap with vssa, from the left trunk to the ladder's tap
    shield_low, vsense_y, tap_y, shield_high = c2 + 0.5, c2 + 1.7, c2 + 2.9, c2 + 4.1
    v1 = ptat.right + 3.0
    shield_left, vsense_x, tap_x, shield_right = v1, v1 + 1.2, v1 + 2.4, v1 + 3.6
    ladder_tap = ladder.port("tap")
    for y in (shield_low, shield_high):
        top.run("Metal3", VSSA_X, y, ladder_tap[0] + 2.0, y, SHIELD)
        top.via(VSSA_X, y, "Metal3", "Metal4", pad=0.6)
    shield_foot = ota.port("inp")[1] - 8.0
    for x in (shield_left, shield_right):
        top.run("Metal4", x, shield_foot, x, shield_high, SHIELD)
        for y in (shield_low, shield_high):
            top.via(x, y, "Metal3", "Metal4", pad=0.6)
    ota_vssa = ota.local(-2.4, -20.0, "Metal1")
    top.route(ota_vssa, [(shield_right, ota_vssa[1], "Metal3")], width=SHIELD)
    top.via(shield_right, ota_vssa[1], "Metal3", "Metal4", pad=0.6)
    ladder_vssa = ladder.port("vssa", "Metal4")
    top.route(ladder_vssa, [(ladder_vssa[0], shield_high, "Metal4")], width=SHIELD)
    top.via(ladder_vssa[0], shield_high, "Metal3", "Metal4", pad=0.6)

    # run vsense and tap between the shields
    inn, inp = ota.port("inn"), ota.port("inp")
    vsense = ptat.port("vsense", "Metal4")
    top.route(vsense, [(vsense[0], vsense_y, "Metal4"), (vsense_x, vsense_y, "Metal3"),
                       (vsense_x, inn[1], "Metal4"), (inn[0], inn[1], "Metal3")], inn)
    top.route(ladder_tap, [(ladder_tap[0], tap_y, "Metal2"), (tap_x, tap_y, "Metal3"),
                           (tap_x, inp[1], "Metal4"), (inp[0], inp[1], "Metal3")], inp)

    # give the channel between the bottom row and the converter one track a net
    tracks = {net: c1 + 1.5 * index for index, net in enumerate(("vssa", "vdda", "pg", "ielem", "iota", "top", "icmp", "iosc"))}
    top.run("Metal3", VSSA_X, tracks["vssa"], vssa_r, tracks["vssa"], 1.0)
    top.run("Metal3", VDDA_X, tracks["vdda"], vdda_r, tracks["vdda"], 1.0)
    for x in (VSSA_X, vssa_r):
        top.via(x, tracks["vssa"], "Metal3", "Metal4", pad=1.0)
    for x in (VDDA_X, vdda_r):
        top.via(x, tracks["vdda"], "Metal3", "Metal4", pad=1.0)

    # join the mirror's gate
    out = ota.port("out", "Metal4")
    mirror_pg = mirror.port("pg")
    pg_x = mirror.left - 2.0
    top.route(out, [(out[0], tracks["pg"], "Metal4"), (pg_x, tracks["pg"], "Metal3"), (pg_x, mirror_pg[1], "Metal4"),
                    (mirror_pg[0], mirror_pg[1], "Metal3")], mirror_pg)

    # join the element's current from both of its ports to the mirror
    ielem = ptat.port("ielem", "Metal4")
    fg = ptat.port("fg")
    fg_x = ptat.left - 1.5
    mirror_ielem = mirror.port("ielem")
    ielem_x = mirror.left - 3.5
    top.route(ielem, [(ielem[0], tracks["ielem"], "Metal4")])
    top.route(fg, [(fg_x, fg[1], "Metal2"), (fg_x, tracks["ielem"], "Metal4"), (ielem_x, tracks["ielem"], "Metal3"),
                   (ielem_x, mirror_ielem[1], "Metal4"), (mirror_ielem[0], mirror_ielem[1], "Metal3")], mirror_ielem)
    top.via(ielem[0], tracks["ielem"], "Metal3", "Metal4")

    # join the OTA's bias to the mirror
    iota = ota.port("iota")
    mirror_iota = mirror.port("iota", "Metal4")
    top.route(iota, [(iota[0], ota.bottom - 1.0, "Metal3"), (iota[0], tracks["iota"], "Metal4"),
                     (mirror_iota[0], tracks["iota"], "Metal3"), (mirror_iota[0], mirror_iota[1], "Metal4")], mirror_iota)

    # join the ladder's top to the mirror's loop leg
    ladder_top = ladder.port("top", "Metal3")
    top_x = ladder.right + 2.0
    iloop = mirror.port("iloop", "Metal4")
    top.route(ladder_top, [(top_x, ladder_top[1], "Metal3"), (top_x, tracks["top"], "Metal4"),
                           (iloop[0], tracks["top"], "Metal3"), (iloop[0], iloop[1], "Metal4")], iloop)

    # ground the mirror
    mirror_vssa = mirror.port("vssa", "Metal4")
    top.route(mirror_vssa, [(mirror_vssa[0], tracks["vssa"], "Metal4")], width=1.0)
    top.via(mirror_vssa[0], tracks["vssa"], "Metal3", "Metal4")

    # join the timing capacitor to the mirror's oscillator leg and the comparator's input
    cap = osc.port("cap")
    cap_x = osc.right + 2.0
    iosc = mirror.port("iosc", "Metal4")
    top.route(cap, [(cap_x, cap[1], "Metal2"), (cap_x, tracks["iosc"], "Metal4"), (iosc[0], tracks["iosc"], "Metal3"),
                    (iosc[0], iosc[1], "Metal4")], iosc)
    comparator_inp = comparator.port("inp")
    inp_x = comparator.left - 2.0
    top.route(comparator_inp, [(inp_x, comparator_inp[1], "Metal2"), (inp_x, tracks["iosc"], "Metal4")])
    top.via(inp_x, tracks["iosc"], "Metal3", "Metal4")

    # bias the comparator and the buffer's stretch from the mirror
    icmp = mirror.port("icmp", "Metal4")
    bias = buffer.port("bias")
    bias_x = buffer.left - 1.5
    top.route(icmp, [(icmp[0], tracks["icmp"], "Metal4"), (bias_x, tracks["icmp"], "Metal3"), (bias_x, bias[1], "Metal4"),
                     (bias[0], bias[1], "Metal2")], bias)
    comparator_icmp = comparator.port("icmp")
    icmp_x = comparator.left - 3.5
    top.route(comparator_icmp, [(icmp_x, comparator_icmp[1], "Metal2"), (icmp_x, tracks["icmp"], "Metal4")])
    top.via(icmp_x, tracks["icmp"], "Metal3", "Metal4")

    # take vref in from the bottom edge
    comparator_inn = comparator.port("inn")
    vref_x = comparator.left - 5.0
    top.route(comparator_inn, [(vref_x, comparator_inn[1], "Metal2"), (vref_x, SIGNAL / 2, "Metal4")])
    top.label("Metal4", "vref", vref_x, 0.5)

    # join the comparator to the buffer
    trip = comparator.port("out")
    buffer_in = buffer.port("in")
    trip_x = comparator.right + 1.5
    top.route(trip, [(trip_x, trip[1], "Metal2"), (trip_x, buffer_in[1], "Metal3"), (buffer_in[0], buffer_in[1], "Metal2")],
              buffer_in)

    # reset the capacitor, and take osc_out down to the bottom edge
    outb, rst = buffer.port("outb"), osc.port("rst")
    rst_x = buffer.right + 3.0
    top.route(outb, [(rst_x, outb[1], "Metal2"), (rst_x, rst[1], "Metal3"), (rst[0], rst[1], "Metal2")], rst)
    osc_out = buffer.port("out")
    osc_out_x = buffer.right + 1.2
    top.route(osc_out, [(osc_out_x, osc_out[1], "Metal2"), (osc_out_x, SIGNAL / 2, "Metal4")])
    top.label("Metal4", "osc_out", osc_out_x, 0.5)

    # join the start-up to pg and the ladder's top
    startup_pg = startup.port("pg")
    startup_pg_x = startup.left - 1.5
    top.route(startup_pg, [(startup_pg_x, startup_pg[1], "Metal2"), (startup_pg_x, tracks["pg"], "Metal4"),
                           (pg_x, tracks["pg"], "Metal3")])
    top.via(pg_x, tracks["pg"], "Metal3", "Metal4")
    startup_top = startup.port("top")
    startup_top_x = startup.right + 1.5
    top.route(startup_top, [(startup_top_x, startup_top[1], "Metal2"), (startup_top_x, tracks["top"], "Metal4"),
                            (iloop[0], tracks["top"], "Metal3")])

    # take en from the left edge to the OTA and the start-up
    en_y = c2 + 6.0
    ota_en = ota.port("en", "Metal4")
    startup_en = startup.port("en")
    en_x = 7.0
    top.route(ota_en, [(ota_en[0], en_y, "Metal4"), (en_x, en_y, "Metal3"), (en_x, startup_en[1], "Metal4"),
                       (startup_en[0], startup_en[1], "Metal3")], startup_en)
    top.run("Metal3", SIGNAL / 2, en_y, en_x, en_y)
    top.label("Metal3", "en", 0.3, en_y)

    # join the bottom row's supplies
    for leaf in (startup, comparator, buffer):
        to_trunk(leaf.port("vdda", "Metal4"), VDDA_X, tracks["vdda"])
        to_trunk(leaf.port("vssa", "Metal4"), VSSA_X, 2.0)

    # take the slope code pins out to the left edge
    for bit in range(6):
        x, y, metal = ladder.port(f"s{bit}")
        top.run("Metal3", SIGNAL / 2, y, x, y)
        top.label("Metal3", f"s{bit}", 0.3, y)

    # label the supplies on their trunks
    top.label("Metal4", "VSSA", VSSA_X, height / 2)
    top.label("Metal4", "VDDA", VDDA_X, height / 2)

    for leaf in (ladder, ptat, ota, startup, mirror, comparator, buffer, osc):
        print(f"{leaf.name} at ({leaf.left:.2f}, {leaf.bottom:.2f}), {leaf.right - leaf.left:.2f} x {leaf.top - leaf.bottom:.2f} um")
    pins = [("en", 0.0, en_y), ("vref", vref_x, 0.0), ("osc_out", osc_out_x, 0.0)]
    pins += [(f"s{bit}", 0.0, ladder.port(f"s{bit}")[1]) for bit in range(6)]
    print("pins: " + ", ".join(f"{name} ({x:.2f}, {y:.2f})" for name, x, y in pins))
    top.write()


main()
