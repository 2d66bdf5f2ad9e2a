#!/usr/bin/env python3
import sys

import klayout.lay as lay

# layer, datatype, colour, fill pattern (dither index)
STYLE = [(31, 0, 0x8080ff, 5), (1, 0, 0x00cc66, 0), (14, 0, 0xffcc00, 8), (5, 0, 0xff0000, 0),
         (8, 0, 0x0050ff, 0), (10, 0, 0xc000c0, 0), (30, 0, 0x00b0b0, 0), (50, 0, 0x806000, 0)]


def main(gds, png, top="sram_core", width=900, height=1800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, datatype, colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
