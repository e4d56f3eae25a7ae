"""Draws a layout as a picture for the design notes: klayout -zz -r doc/layout_picture.py -rd gds=GDS -rd png=PNG"""

import pya

# Metals and the MIM above the devices, one colour each
LAYERS = [((64, 20), "#d0e8ff"), ((65, 20), "#40a040"), ((66, 20), "#c04040"), ((67, 20), "#a070d0"),
          ((68, 20), "#4060ff"), ((69, 20), "#e0a020"), ((70, 20), "#20b0b0"), ((71, 20), "#b02080"),
          ((89, 44), "#202020"), ((72, 20), "#808000")]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 380)
