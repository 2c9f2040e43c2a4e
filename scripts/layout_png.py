# ==============================================================================
# layout_png.py  Renders a GDS cell to a small PNG
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# ------------------------------------------------------------------------------
# Layers drawn, bottom up: (layer, datatype, name, colour, dither pattern)
# ------------------------------------------------------------------------------

LAYERS = [
    (31, 0, "NWell", 0xC8E6C8, 0),
    (1, 0, "Activ", 0x3CB043, 0),
    (5, 0, "GatPoly", 0xC0392B, 0),
    (128, 0, "PolyRes", 0xE67E22, 0),
    (8, 0, "Metal1", 0x2E86C1, 0),
    (10, 0, "Metal2", 0x7F8C8D, 0),
    (30, 0, "Metal3", 0xD4AC0D, 0),
    (50, 0, "Metal4", 0x8E44AD, 0),
    (67, 0, "Metal5", 0x16A085, 3),
    (36, 0, "MIM", 0x943126, 5),
    (126, 0, "TopMetal1", 0xF5B7B1, 3),
]

# ------------------------------------------------------------------------------
# Render
# ------------------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds)
layout = view.cellview(index).layout()
top = layout.top_cell()
view.clear_layers()
for layer, datatype, name, colour, dither in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.width = 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{os.path.basename(png)}: {top.name} {box.width():.1f} x {box.height():.1f} um")
