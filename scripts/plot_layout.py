#!/usr/bin/env python3
# Layout plot of athlix_gm_core

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/athlix_gm_core.gds"
PNG = "doc/athlix_gm_core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")
WIDTH = 800

# Layers shown, drawn bottom up
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (128, 0)}


def main(gds=GDS, png=PNG):
    if not os.path.exists(gds):
        sys.exit(f"{gds} not found; run layout/athlix_gm_core.py first")
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()

    # Keep the main layers
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()

    # Frame the cell exactly
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"wrote {png}: {WIDTH} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:])
