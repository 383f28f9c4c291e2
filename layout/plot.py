#!/usr/bin/env python3
# ============================================================================
#  plot.py   PNG of a layout in the kit's layer colours
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH   = 1400
HEIGHT  = 1000
CAPTION = 255     # layer of the caption text


def plot(gds, png, caption):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1")
    view.load_layout(gds, True)

    # caption above the drawing, on a layer of its own
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    top.shapes(layout.layer(CAPTION, 0)).insert(db.DText(caption, db.DTrans(box.left, box.top + 1.5)))

    view.load_layer_props(LAYER_FILE)
    node = lay.LayerPropertiesNode()
    node.source = f"{CAPTION}/0"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py LAYOUT.gds OUT.png [CAPTION]")
    plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else os.path.basename(sys.argv[1]))
