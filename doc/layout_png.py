"""Pictures of the drawn blocks and the macro for the documents, through KLayout's Python module."""

import argparse
import os
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Block names printed over the macro's instances
BLOCKS = {
    "refbuf_ota": "core",
    "refbuf_kicker": "kicker",
    "refbuf_level": "level",
    "refbuf_seq": "sequencer",
}


def render(gds, png, width, plain=False):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYERS))
    view.max_hier()
    if plain:
        # the blocks' own labels and the outline layer would hide the picture
        view.set_config("text-visible", "false")
        for layer in view.each_layer():
            if layer.source_layer == 235:
                layer.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    return box, height


def block_boxes(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    boxes = []
    for instance in top.each_inst():
        name = BLOCKS.get(instance.cell.name)
        if name:
            boxes.append((name, instance.dbbox()))
    if len(boxes) != len(BLOCKS):
        raise SystemExit("layout_png.py: %s places %d of the %d blocks" % (gds, len(boxes), len(BLOCKS)))
    return boxes


def name_blocks(gds, png, box, width, height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    picture = image.imread(png)
    figure = plt.figure(figsize=(width / 100, height / 100), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    axes.imshow(picture)
    axes.set_axis_off()
    for name, block in block_boxes(gds):
        x = (block.center().x - box.left) / box.width() * width
        y = (box.top - block.center().y) / box.height() * height
        axes.text(x, y, name, color="white", fontsize=13, ha="center", va="center",
                  bbox=dict(facecolor="black", alpha=0.7, edgecolor="none", pad=3))
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--names", action="store_true", help="print each block's name over it")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("layout_png.py: PDK_ROOT is not set")

    if not args.names:
        render(args.gds, args.png, args.width)
        return
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "raw.png")
        box, height = render(args.gds, raw, args.width, plain=True)
        name_blocks(args.gds, raw, box, args.width, height)
        os.replace(raw, args.png)


if __name__ == "__main__":
    main()
