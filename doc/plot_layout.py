#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  draws a GDS cell to a PNG through KLayout
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_layout.py INPUT.gds OUTPUT.png [WIDTH]", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 900
    if not gds.is_file():
        print(f"plot_layout.py: {gds} not found", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
