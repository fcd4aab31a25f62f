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
    """One layout with the replica along the bottom and the other cells in a row above it."""
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    gap = int(GAP * 1000)
    x = y = shelf = 0
    limit = None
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
        limit = limit or box.width()
        if name == CELLS[0]:
            x, y, shelf = 0, box.height() + gap, 0
        else:
            x, shelf = x + box.width() + gap, max(shelf, box.height())
    return core


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    core = assemble(args.gds)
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
    view.zoom_fit()
    box = core.top_cell().dbbox()
    height = int(args.width * box.height() / box.width()) + 20
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} px")


if __name__ == "__main__":
    sys.exit(main())
