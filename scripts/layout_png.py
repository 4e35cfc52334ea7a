#!/usr/bin/env python3
"""PNG of a drawn cell with the kit's layer colours, for the documents."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width=1600, height=500):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:]))
