"""Layout pictures for the documentation"""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
CELLS = sorted(path.stem for path in Path(__file__).resolve().parent.glob("*.py") if path.stem not in ("kit", "snapshot"))
LONGEST = 1000

# Hide marker and implant layers to keep the wiring readable
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (28, 0), (14, 0), (32, 0), (129, 0)}

for name in CELLS:
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        print(f"skipped {name}: no {gds.relative_to(ROOT)}")
        continue
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # show drawing layers and labels only
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source not in HIDDEN and layer.source_datatype in (0, 25)

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    scale = LONGEST / max(box.width(), box.height())
    width, height = max(200, int(box.width() * scale)), max(200, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_box(box)
    target = ROOT / "doc" / f"layout_{name}.png"
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)}, {target.stat().st_size // 1024} kB")
