"""Picture of the drawn core for the documents, through KLayout's Python module."""

import os
import sys

import klayout.lay as lay

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, width=480):
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("layout_png.py: PDK_ROOT is not set")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
