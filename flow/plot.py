# ----------------------------------------------------------------------------
# plot.py    PNG of the routed kitspan_ctrl from its GDS
# ----------------------------------------------------------------------------
# usage: $PYTHON_EXE flow/plot.py GDS PNG
import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 640

# routing layers of the asap7 GDS and their colours, lowest first
METALS = [
    ("M1", 19, 0xb0b0b0),
    ("M2", 20, 0x3060d0),
    ("M3", 30, 0xd03030),
    ("M4", 40, 0x30a040),
    ("M5", 50, 0xe09020),
    ("M6", 60, 0x9040c0),
    ("M7", 70, 0x20a0a0),
]
BOUNDARY = 100

gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no GDS at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()

# outline
outline = lay.LayerPropertiesNode()
outline.source = f"{BOUNDARY}/0@1"
outline.frame_color = 0x000000
outline.dither_pattern = 1
view.insert_layer(view.end_layers(), outline)

for name, layer, colour in METALS:
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{layer}/0@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, SIZE, SIZE, 0, 0, 0, db.DBox(), False)
