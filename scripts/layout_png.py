"""Layout picture of a drawn block."""

import os
import sys

import klayout.lay as lay

WIDTH = 600


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_png.py CELL")
    cell = sys.argv[1]
    gds = os.path.join("build", "gds", cell + ".gds")
    png = os.path.join("doc", "layout_%s.png" % cell)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (gds, layers):
        if not os.path.isfile(path):
            sys.exit("layout_png: %s is missing" % path)

    # open the block with the kit's layer colours
    print("layout_png: drawing %s" % gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    # show the top cell whole
    top = view.active_cellview().layout().top_cell()
    if top is None or top.name != cell:
        sys.exit("layout_png: %s has no single top cell named %s" % (gds, cell))
    box = top.dbbox()
    height = max(100, min(4 * WIDTH, round(WIDTH * box.height() / box.width())))
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    print("layout_png: wrote %s (%d bytes)" % (png, os.path.getsize(png)))


if __name__ == "__main__":
    main()
