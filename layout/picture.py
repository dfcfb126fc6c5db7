"""Renders build/layout/ct_dled.gds to doc/core_layout.png.

Run from the project's root as ``klayout -zz -r layout/picture.py`` after ``make layout``.
"""

import pya

GDS = "build/layout/ct_dled.gds"
PNG = "doc/core_layout.png"

# layer, colour, dither pattern
STYLE = [
    ((64, 20), 0x80A0FF, 5), ((65, 20), 0x20C020, 1), ((65, 44), 0x208020, 1),
    ((66, 20), 0xE03030, 1), ((66, 13), 0x900000, 1), ((67, 20), 0xA060E0, 9),
    ((68, 20), 0x4060FF, 9), ((69, 20), 0xE0A000, 9), ((70, 20), 0x00C0C0, 9),
    ((71, 20), 0xC000C0, 13), ((89, 44), 0x606060, 2),
]

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 880)
print(f"wrote {PNG}")
