"""Render a GDS top cell to a PNG; `make layout` uses it to write the committed doc/c4_core_layout.png."""
import sys

import klayout.lay as lay

# layer, datatype, fill colour, painted in this order
# The devices are painted over the routing, so transistors and capacitors stay visible.
LAYERS = [
    (64, 20, 0xc8c8ff),  # nwell
    (72, 20, 0x7878a0),  # metal 5
    (71, 20, 0x808000),  # metal 4
    (70, 20, 0x80e0e0),  # metal 3
    (69, 20, 0xe0a0e0),  # metal 2
    (68, 20, 0x90a8ff),  # metal 1
    (65, 20, 0x00a000),  # diffusion
    (66, 20, 0xd00000),  # poly
    (89, 44, 0xffa000),  # mim capacitor
]
SOLID = 0
WIDTH = 1000

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = SOLID
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# framed on the cell itself, since the view's own box keeps the window's shape
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
