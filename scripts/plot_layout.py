#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py   PNG of a drawn block for the datasheet
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def main(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        raise FileNotFoundError(properties)

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Height follows the block's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(160, int(WIDTH * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py BLOCK.gds BLOCK.png")
    main(sys.argv[1], sys.argv[2])
