#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  routed controller layout as a small picture
# ==============================================================================
"""Usage: layout_png.py FINAL_GDS OUTPUT_PNG [WIDTH_PIXELS]

Layer colours come from the sky130hd platform's own .lyp in $FLOW_HOME.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# Wells, implants and the cell area marker cover the routing at this size.
SHOWN = ("prBoundary.boundary", "li1.drawing", "met1.drawing", "via.drawing", "met2.drawing",
         "via2.drawing", "met3.drawing", "via3.drawing", "met4.drawing", "via4.drawing", "met5.drawing")


def render(gds, png, width):
    if not os.path.isfile(gds):
        raise OSError(f"missing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for layer in view.each_layer():
        layer.visible = layer.name.split(" ")[0] in SHOWN
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return box


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 1
    width = int(arguments[2]) if len(arguments) == 3 else WIDTH
    try:
        box = render(arguments[0], arguments[1], width)
    except (OSError, RuntimeError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"layout_png: {box.width():.1f} x {box.height():.1f} um to {arguments[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
