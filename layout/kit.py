"""Drawing helpers for SG13G2 blocks"""

from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
VIA_UM = 0.19
LABEL_TYPE = 25


class Block:
    """One top cell, the kit's device cells that it places, and its wires."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}
        self.dummies = 0

    def device(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {pcell}")
            self.devices[key] = cell
        return self.devices[key]

    def place(self, cell, x, y, mirror=False):
        """Place a device cell with its origin at (x, y), mirrored left to right on request."""
        transform = pya.DTrans(pya.DTrans.M90, x, y) if mirror else pya.DTrans(x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return transform

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def box_in(self, transform, layer, x1, y1, x2, y2):
        """A box given in a placed device's own coordinates."""
        box = transform * pya.DBox(x1, y1, x2, y2)
        self.box(layer, box.left, box.bottom, box.right, box.top)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight horizontal or vertical wire of the given width between two centre points."""
        half = width / 2
        if y1 == y2:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def via(self, x, y, lower, upper, pad=0.38):
        """A via stack centred on (x, y) from metal lower to metal upper, with square pads."""
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.box(VIAS[level], x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2)
            for metal in (METALS[level], METALS[level + 1]):
                self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, LABEL_TYPE)).insert(pya.DText(text, x, y))

    def write(self):
        path = ROOT / "build" / "gds" / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)
        box = self.top.dbbox()
        print(f"wrote {path.relative_to(ROOT)}, {box.width():.2f} x {box.height():.2f} um, {self.dummies} dummies")

        # Record the dummies, which the netlist reduction must find shorted and drop
        path.with_suffix(".dummies").write_text(f"{self.dummies}\n")
        return path


class Mos:
    """A kit transistor with the lower left corner of its active at (x, y).

    A poly bar above the active joins the gate fingers and runs out to a contact on the left
    (on the right when mirrored), with a Via1 and Metal2 pad unless bare. Strip 0 is the source
    or drain contact nearest to that gate contact.
    """

    def __init__(self, block, pcell, w, l, ng, x, y, mirror=False, bare=False):
        cell = block.device(pcell, w=w, l=l, ng=str(ng))
        layout = block.layout
        if bare:
            block.dummies += int(ng)

        def boxes(name):
            region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
            return sorted({(box.left, box.bottom, box.right, box.top) for box in
                           (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())})

        active = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
        strips = [box for box in boxes("Metal1") if box[1] < 0.05]
        fingers = boxes("GatPoly")
        self.height = active.top
        self.gate_top = max(box[3] for box in fingers)
        self.y = y
        self.transform = pya.DTrans(pya.DTrans.M90, x + active.right, y) if mirror else pya.DTrans(x, y)
        block.top.insert(pya.DCellInstArray(cell.cell_index(), self.transform))

        # join the fingers and contact them
        top = self.gate_top
        right = max(box[2] for box in fingers)
        block.box_in(self.transform, "GatPoly", -0.6, top - 0.01, right, top + 0.3)
        block.box_in(self.transform, "Cont", -0.53, top + 0.07, -0.37, top + 0.23)
        block.box_in(self.transform, "Metal1", -0.65, top - 0.05, -0.25, top + 0.35)
        self.gate = self.transform * pya.DPoint(-0.45, top + 0.15)
        if not bare:
            block.via(self.gate.x, self.gate.y, "Metal1", "Metal2", pad=0.4)

        self.strips = []
        for left, _, right_edge, _ in strips:
            box = self.transform * pya.DBox(left, 0, right_edge, self.height)
            self.strips.append((box.left, box.right))
        self.block = block

    def centre(self, index):
        left, right = self.strips[index]
        return (left + right) / 2

    def up(self, indexes, to_y):
        """Run strips up from the top of the active to to_y."""
        for index in indexes:
            left, right = self.strips[index]
            self.block.box("Metal1", left, self.y + self.height - 0.05, right, to_y)

    def down(self, indexes, to_y):
        """Run strips down from the bottom of the active to to_y."""
        for index in indexes:
            left, right = self.strips[index]
            self.block.box("Metal1", left, to_y, right, self.y + 0.05)
