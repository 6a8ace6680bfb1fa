# ----------------------------------------------------------------------------
# clutank_layout_png.py     picture of the drawn core for the datasheet
# ----------------------------------------------------------------------------
# Run from the project's root with $PYTHON_EXE after make layout.

import os
import sys

import klayout.lay as lay

GDS = "build/layout/clutank_core.gds"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# cell, picture, width and height in pixels
PICTURES = [
    ("clutank_core", "doc/clutank_core.png", 700, 800),
]

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

for cell, png, width, height in PICTURES:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    cellview = view.active_cellview()
    cellview.set_cell_name(cell)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
