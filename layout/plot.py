# ---------------------------------------------------------------------------
# plot.py    picture of a drawn block from its gds
# ---------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour
LAYERS = [
    (65, 20, 0x2e8b57),   # diffusion
    (66, 20, 0xd03030),   # poly
    (67, 20, 0x8060c0),   # local interconnect
    (68, 20, 0x3060d0),   # metal 1
    (69, 20, 0xd0a020),   # metal 2
    (70, 20, 0x20a0a0),   # metal 3
    (71, 20, 0xa04080),   # metal 4
    (72, 20, 0x909090),   # metal 5
]

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# picture 1000 px wide, as tall as the block's outline asks
box = view.cellview(0).layout().top_cell().dbbox()
height = min(1000, max(300, round(1000 * box.height() / box.width())))
view.save_image(png, 1000, height)
