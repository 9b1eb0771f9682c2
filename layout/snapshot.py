"""Layout pictures for the documentation"""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
CELLS = sorted(path.stem for path in Path(__file__).resolve().parent.glob("*.py") if path.stem not in ("kit", "snapshot"))

# One scale for every whole-cell view, a finer one for small cells and the close views
PIXELS_PER_UM = 8
SMALL_PIXELS_PER_UM = 24
SMALL_UM = 60.0
TOP_PIXELS_PER_UM = 5
TOP_SCALE_BAR_UM = 50.0
BLOCK_NAME_UM = 5.0
CLOSE_PIXELS_PER_UM = 40
MARGIN_UM = 2.0
SCALE_BAR_UM = 10.0
CLOSE_SCALE_BAR_UM = 2.0

# Close views over the cell's whole height, from left to right in um
CLOSE_VIEWS = {
    "pmos_mirror": ("centre", 8.0, 26.0),
    "trim_ladder": ("end", 176.0, 200.0),
}

# Layers shown, with their legend names; markers and implants are hidden to keep the wiring readable
LEGEND = [((1, 0), "Activ"), ((5, 0), "GatPoly"), ((6, 0), "Cont"), ((31, 0), "NWell"), ((8, 0), "Metal1"),
          ((19, 0), "Via1"), ((10, 0), "Metal2"), ((29, 0), "Via2"), ((30, 0), "Metal3"), ((49, 0), "Via3"),
          ((50, 0), "Metal4"), ((36, 0), "MIM"), ((128, 0), "PolyRes")]
SHOWN = {source for source, _ in LEGEND}
LABEL_DATATYPE = 25


def add_legend(layout, cell, box, scale):
    """Draw a swatch and a name for each shown layer, and a scale bar, below the cell."""
    size = 12.0 / scale
    text = layout.layer(235, LABEL_DATATYPE)
    y = box.bottom - 3 * size
    x = box.left
    for (number, datatype), name in LEGEND:
        layer = layout.layer(number, datatype)
        cell.shapes(layer).insert(pya.DBox(x, y - size, x + size, y))
        cell.shapes(text).insert(pya.DText(name, x + 1.4 * size, y - size / 2))
        x += size * (2.0 + 0.75 * len(name))
        if x > box.right - 8 * size:
            x = box.left
            y -= 2 * size
    return y - size


def snapshot(name, gds, view_box, scale, bar_um, suffix=""):
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", f"{11.0 / scale:g}")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    view.set_config("ruler-color", "#000000")
    view.max_hier()

    # add the legend and the scale bar below the picture
    cellview = view.active_cellview()
    bottom = add_legend(cellview.layout(), cellview.cell, view_box, scale)
    bar_y = bottom - 30.0 / scale
    ruler = pya.Annotation()
    ruler.p1 = pya.DPoint(view_box.left, bar_y)
    ruler.p2 = pya.DPoint(view_box.left + bar_um, bar_y)
    ruler.style = pya.Annotation.StyleRuler
    ruler.fmt = f"{bar_um:g} um"
    view.insert_annotation(ruler)
    # name each placed block at its centre, in letters drawn as shapes
    names = cellview.layout().layer(235, 0)
    letters = pya.TextGenerator.default_generator()
    for instance in cellview.cell.each_inst():
        if instance.cell.name in CELLS:
            text = letters.text(instance.cell.name, cellview.layout().dbu, BLOCK_NAME_UM)
            shift = instance.bbox().center() - text.bbox().center()
            cellview.cell.shapes(names).insert(text.moved(shift))
    view.add_missing_layers()

    # show the drawing layers and labels only
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN or layer.source_datatype == LABEL_DATATYPE or source == (235, 0)
        if source == (235, 0):
            layer.fill_color = layer.frame_color = 0x000000
            layer.dither_pattern = 0

    box = pya.DBox(view_box.left, bar_y - 12.0 / scale, view_box.right, view_box.top)
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.resize(width, height)
    view.zoom_box(box)
    target = ROOT / "doc" / f"layout_{name}{suffix}.png"
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)}, {width} x {height} px at {scale} px/um")


for name in CELLS:
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        raise SystemExit(f"no {gds.relative_to(ROOT)}: run make gds first")
    layout = pya.Layout()
    layout.read(str(gds))
    whole = layout.top_cell().dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    scale = SMALL_PIXELS_PER_UM if whole.width() < SMALL_UM else PIXELS_PER_UM
    bar = SCALE_BAR_UM
    if any(instance.cell.name in CELLS for instance in layout.top_cell().each_inst()):
        scale, bar = TOP_PIXELS_PER_UM, TOP_SCALE_BAR_UM
    snapshot(name, gds, whole, scale, bar)
    if name in CLOSE_VIEWS:
        tag, left, right = CLOSE_VIEWS[name]
        close = pya.DBox(left, whole.bottom, right, whole.top)
        snapshot(name, gds, close, CLOSE_PIXELS_PER_UM, CLOSE_SCALE_BAR_UM, f"_{tag}")
