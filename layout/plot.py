"""Writes doc/core_layout.png from build/gds/core.gds (run: klayout -zz -r layout/plot.py)."""

import os
from pathlib import Path

import pya

root = Path(__file__).resolve().parent.parent
gds = root / os.environ.get("CORE_GDS", "build/gds/core.gds")
png = root / os.environ.get("CORE_PNG", "doc/core_layout.png")
lyp = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds))
view.load_layer_props(str(lyp))
view.max_hier()

# cuts and implants off, so that the wiring stays readable
keep = {(68, 5), (69, 5), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}
layout = view.active_cellview().layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = bool(info) and (info.layer, info.datatype) in keep
view.zoom_fit()
view.save_image(str(png), 900, 1000)
print(f"wrote {png.relative_to(root)}")
