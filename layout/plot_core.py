#!/usr/bin/env python3
"""Picture of the drawn core for the datasheet: the six cells side by side."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("replica", "comparator", "ladder", "senseref", "strobe", "keeper")
GAP = 4.0
# the layers worth seeing at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (86, 20)}


def assemble(folder):
    """One layout with the replica along the bottom and the other cells in a row above it,
    and each cell's name with the upper left corner where it is written."""
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    gap = int(GAP * 1000)
    x = y = shelf = 0
    limit = None
    places = []
    for name in CELLS:
        part = db.Layout()
        part.read(str(Path(folder) / f"{name}.gds"))
        source = part.cell(name)
        if source is None:
            raise ValueError(f"{folder}/{name}.gds holds no cell {name}")
        target = core.create_cell(name)
        target.copy_tree(source)
        box = target.bbox()
        if limit is not None and x + box.width() > limit:
            x, y, shelf = 0, y + shelf + gap, 0
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, y - box.bottom)))
        places.append((name, x, y + box.height()))
        limit = limit or box.width()
        if name == CELLS[0]:
            x, y, shelf = 0, box.height() + gap, 0
        else:
            x, shelf = x + box.width() + gap, max(shelf, box.height())
    return core, places


def label(picture, places, box):
    """Each cell's name written over the picture just above its upper left corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    image = plt.imread(picture)
    height, width = image.shape[:2]
    fig = plt.figure(figsize=(width / 100, height / 100), dpi=100)
    ax = fig.add_axes([0, 0, 1, 1])
    ax.imshow(image)
    ax.set_axis_off()
    for name, x, y in places:
        column = (x / 1000 - box.left) / box.width() * width
        row = (box.top - y / 1000 - 0.4) / box.height() * height
        ax.text(column, row, name, fontsize=9, va="bottom", ha="left")
    fig.savefig(picture, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    core, places = assemble(args.gds)
    scratch = Path(args.out).with_name("core_layout_scratch.gds")
    core.write(str(scratch))
    view = lay.LayoutView()
    view.load_layout(str(scratch), True)
    os.unlink(scratch)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = core.top_cell().dbbox().enlarged(2.0, 4.0)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    label(args.out, places, box)
    print(f"{args.out}: {args.width} x {height} px")


if __name__ == "__main__":
    sys.exit(main())
