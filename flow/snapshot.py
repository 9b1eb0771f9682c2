"""Generates doc/counter_routed.png from the flow's final GDS"""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
WORK = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow"))
GDS = WORK / "results" / "ihp-sg13g2" / "hibtherm_counter" / "base" / "6_final.gds"
TARGET = ROOT / "doc" / "counter_routed.png"
SIDE = 480

# Show active, poly, the metals and the outline
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (189, 0)}

if not GDS.is_file():
    raise SystemExit(f"no routed layout at {GDS}, run flow/run.py first")

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYER_PROPERTIES))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Hide every layer but the wiring
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.resize(SIDE, SIDE)
view.zoom_box(box)
view.save_image(str(TARGET), SIDE, SIDE)
print(f"wrote {TARGET.relative_to(ROOT)}, {TARGET.stat().st_size // 1024} kB")
