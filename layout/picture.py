#!/usr/bin/env python3
"""Writes doc/rload_layout.png from build/layout/rload.gds (run with $PYTHON_EXE)."""

import os
import pathlib

import klayout.lay as lay

GDS = pathlib.Path("build/layout/rload.gds")
PNG = pathlib.Path("doc/rload_layout.png")
LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only, from the active area up to TopMetal1
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (14, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
PNG.parent.mkdir(exist_ok=True)
view.save_image(str(PNG), 1000, 400)
print(f"wrote {PNG}")
