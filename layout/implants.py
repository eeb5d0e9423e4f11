# ==============================================================================
# implants.py  implant enclosure of every diffusion and tap in a drawn layout
# ==============================================================================
# The kit's psd.5 and nsd.5 rules: nsdm or psdm lies at least 0.125 um past
# each diffusion and tap it dopes, except at an edge where a diffusion butts a
# tap. Neither check that signoff runs on the drawn integrator (the kit's
# KLayout deck and Magic's full rules) reported an implant edge drawn on a
# tap's own edge, so this check stands in for that rule.
#
# A diffusion or tap under neither implant is a miss too.
#
# The halo is square at convex corners, which asks a little more than the
# rule's euclidean 0.125 um there; the drawn devices are rectangles whose
# implant is a rectangle 0.125 um larger on every side.
#
#   python3 layout/implants.py build/gds/integrator1.gds
# prints one line a miss and exits 1 when there is any.

import sys

import klayout.db as db

from integrator1 import LAYERS

ENCLOSURE_NM = 125
CHECKED = ("diff", "tap", "nsdm", "psdm")


class LayoutError(Exception):
    pass


def region(layout, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def misses(gds):
    """(shape, implant, (left, bottom, right, top) in um) for each place short of enclosure."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LayoutError(f"{gds}: cannot be read: {error}") from error
    if len(layout.top_cells()) != 1:
        raise LayoutError(f"{gds}: needs one top cell, has {len(layout.top_cells())}")
    shapes = {name: region(layout, name) for name in CHECKED}
    if shapes["diff"].is_empty() and shapes["tap"].is_empty():
        raise LayoutError(f"{gds}: holds no diffusion or tap")
    found = []
    doped = shapes["nsdm"] + shapes["psdm"]
    for name in ("diff", "tap"):
        for polygon in (shapes[name] - doped).each():
            box = polygon.bbox()
            found.append((name, "none", tuple(v * layout.dbu for v in (box.left, box.bottom, box.right, box.top))))
    for name, partner in (("diff", "tap"), ("tap", "diff")):
        for implant in ("nsdm", "psdm"):
            doped = shapes[name] & shapes[implant]
            # A butting partner lies within 0.125 um only at a butting edge,
            # since the deck's diffusion-to-tap spacing is 0.27 um elsewhere.
            short = (doped.sized(ENCLOSURE_NM) - shapes[implant]) - shapes[partner].sized(ENCLOSURE_NM)
            for polygon in short.each():
                box = polygon.bbox()
                found.append((name, implant, tuple(v * layout.dbu for v in
                                                   (box.left, box.bottom, box.right, box.top))))
    return sorted(found)


def main(argv):
    if len(argv) != 2:
        print("usage: implants.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        found = misses(argv[1])
    except LayoutError as error:
        print(f"implants: {error}", file=sys.stderr)
        return 2
    for name, implant, box in found:
        what = f"{name} under no implant" if implant == "none" else f"{implant} enclosure of {name} under 0.125 um"
        print(f"{what} at ({box[0]:.3f}, {box[1]:.3f}) to ({box[2]:.3f}, {box[3]:.3f})")
    print(f"implants: {len(found)} miss{'es' if len(found) != 1 else ''} in {argv[1]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
