#!/usr/bin/env python3
"""Draws the sampler_core layout to doc/plots/sampler_core_layout.png with the kit's layer colours.

Run from the project's root with $PYTHON_EXE (it has the klayout module) after `make layout`:
    $PYTHON_EXE doc/plots/layout_png.py [build/layout/sampler_core.gds]
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sampler_core.gds"
png = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sampler_core_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"layout_png: {gds} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 560)
print(f"wrote {png}")
