import os

import pya

COLOURS = {  # layer, datatype: fill colour
    (86, 20): 0xF5E6C8,
    (66, 20): 0xD04040,
    (64, 20): 0xA8C8A0,
    (65, 20): 0x40A040,
    (65, 44): 0x70B070,
    (67, 20): 0x9060C0,
    (68, 20): 0x4080E0,
    (69, 20): 0xE0A020,
    (70, 20): 0x20B0B0,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0 if layer in (86, 64) else 5
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 2400, 420, 0, 0, 0, pya.DBox(), False)
