# ---------------------------------------------------------------------------
# plot_layout.py    picture of a drawn leaf
# ---------------------------------------------------------------------------
"""Generate a PNG of a drawn cell in the kit's layer colours.

Usage: .venv/bin/python doc/plot_layout.py GDS PNG [WIDTH]
"""

import os
import sys

import klayout.lay as lay

WIDTH = 240
HIDDEN = {(14, 0), (31, 0)}     # implant and well would wash out the devices


def main(gds, png, width=WIDTH):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
