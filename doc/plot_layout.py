#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  draws a GDS cell to a PNG through KLayout
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(layout, png, width):
    """Draws the top cell of a layout with the kit's layer colours."""
    view = lay.LayoutView()
    view.show_layout(layout, True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_layout.py INPUT.gds OUTPUT.png [WIDTH]", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 900
    if not gds.is_file():
        print(f"plot_layout.py: {gds} not found", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(str(gds))
    render(layout, png, width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
