"""Render a GDS top cell to a PNG; `make layout` uses it to write the committed doc/c4_core_layout.png."""
import sys

import klayout.lay as lay

# layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x9090ff),  # nwell
    (65, 20, 0x00a000),  # diffusion
    (66, 20, 0xd00000),  # poly
    (68, 20, 0x3050ff),  # metal 1
    (69, 20, 0xd000d0),  # metal 2
    (70, 20, 0x00c0c0),  # metal 3
    (89, 44, 0xffa000),  # mim capacitor
    (71, 20, 0x808000),  # metal 4
]

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
view.save_image(png, 1000, round(1000 * box.height() / box.width()))
