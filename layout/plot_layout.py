#!/usr/bin/env python3
"""Picture of the drawn core from its GDS"""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers worth seeing, bottom up: (layer, datatype, colour)
LAYERS = [
    (1, 0, 0x40A040),
    (5, 0, 0xD04040),
    (8, 0, 0x4060D0),
    (10, 0, 0x9060C0),
    (30, 0, 0xC08030),
    (50, 0, 0x30A0A0),
    (67, 0, 0xA0A030),
    (126, 0, 0xC050A0),
    (36, 0, 0x808080),
    (134, 0, 0xE0B060),
]


def render(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
