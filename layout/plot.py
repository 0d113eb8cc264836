"""Writes a PNG of a drawn cell: python plot.py GDS PNG [WIDTH_PX]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: plot.py GDS PNG [WIDTH_PX]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 900
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout at {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # The kit's properties draw the MIM and poly layers opaque, which hides
    # the devices under the cap array, so every layer gets a light stipple.
    for layer in view.each_layer():
        layer.dither_pattern = 5

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height = max(1, int(round(width * box.height() / box.width())))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
