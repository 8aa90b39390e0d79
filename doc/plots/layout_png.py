import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# GDS layer, fill colour, stipple index (0 solid, 1 hollow)
LAYERS = [
    ((64, 20), 0xd8e8d8, 0),   # nwell
    ((65, 20), 0x7fbf7f, 0),   # diffusion
    ((65, 44), 0x4f8f4f, 0),   # tap
    ((66, 20), 0xd04040, 0),   # poly
    ((70, 20), 0x9040a0, 0),   # metal 3
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 730)
