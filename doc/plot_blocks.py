#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_blocks.py  draws several GDS cells side by side to a PNG
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from plot_layout import render

GAP_UM = 10.0                # between blocks
WIDTH = 1000                 # image width in pixels


def main(argv):
    if len(argv) < 3:
        print("usage: plot_blocks.py OUTPUT.png INPUT.gds ...", file=sys.stderr)
        return 2
    png, sources = Path(argv[1]), [Path(name) for name in argv[2:]]
    missing = [str(gds) for gds in sources if not gds.is_file()]
    if missing:
        print(f"plot_blocks.py: not found: {' '.join(missing)}", file=sys.stderr)
        return 1

    # Each block is copied under one top cell, bottoms aligned, left to right.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for gds in sources:
        source = db.Layout()
        source.read(str(gds))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um^2")
        x += box.width() + GAP_UM

    render(layout, png, WIDTH)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
