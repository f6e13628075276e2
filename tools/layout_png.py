#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py  Picture of the drawn VCO pair core
# ----------------------------------------------------------------------------

import sys

import klayout.lay as lay

# drawing layers of the kit (GDS layer, datatype) and their colours
LAYERS = [
    ("nwell",  64, 20, 0x7f7fff),
    ("diff",   65, 20, 0x00cc66),
    ("poly",   66, 20, 0xff3333),
    ("met1",   68, 20, 0x3399ff),
    ("met2",   69, 20, 0xff66cc),
    ("met3",   70, 20, 0x66cccc),
    ("capm",   89, 44, 0xcccc00),
    ("met4",   71, 20, 0x9966ff),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(png, 1000, 540)


if __name__ == "__main__":
    main(*sys.argv[1:3])
