#!/usr/bin/env python3
"""PNG of a drawn cell with the kit's layer colours, whole or within a box (um), for the documents."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width, height, box=None):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    main(arguments[0], arguments[1], int(arguments[2]), int(arguments[3]),
         [float(value) for value in arguments[4:8]] if len(arguments) >= 8 else None)
