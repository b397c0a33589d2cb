#!/usr/bin/env python3
"""Picture of a GDS with the PDK's KLayout layer colours."""

import sys

import klayout.lay as lay

WIDTH = 520


def main(gds, layer_properties, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: render_png.py LAYOUT.gds LAYERS.lyp OUT.png")
    main(*sys.argv[1:])
