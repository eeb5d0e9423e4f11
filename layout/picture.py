# ==============================================================================
# picture.py  PNG of the drawn first integrator
# ==============================================================================

import os
import sys

import klayout.lay as lay

# Wells, implants and cuts are hidden, since at this scale they only blur the view
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def main(gds="build/gds/integrator1.gds", png="doc/datasheet/integrator1_layout.png", width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
