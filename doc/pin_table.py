#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pin_table.py  the macro's pins from its LEF abstract, for README and datasheet
# ------------------------------------------------------------------------------
"""Write the pin table of a macro from the LEF that Magic wrote.

Each pin's side is the edge of the macro that its shape reaches: the top or
bottom edge for a shape that reaches one of them (a supply strap spans the
whole width and so reaches the left and right edges too), else the left or
right edge. A pin that reaches no edge is an error, because an integrator's
router meets pins at the edge. The table gives the layer, the side, and the
place of the pin along its side in um, from the left or from the bottom.
"""

import re
import sys
from pathlib import Path

import readme_table
import signoff_table

EDGE = 0.01                  # um, a shape this close to the boundary reaches it


class LefError(ValueError):
    pass


def read_lef(text: str) -> tuple[float, float, list[tuple[str, str, tuple[float, float, float, float]]]]:
    """(width, height, [(pin, layer, rect)]) of the one macro in a LEF."""
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not size:
        raise LefError("no SIZE line")
    width, height = float(size.group(1)), float(size.group(2))
    shapes = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        layer = None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                if layer is None or len(words) != 5:
                    raise LefError(f"pin {name}: a RECT without its layer or four numbers")
                try:
                    rect = tuple(float(word) for word in words[1:])
                except ValueError:
                    raise LefError(f"pin {name}: RECT {' '.join(words[1:])} is not four numbers") from None
                shapes.append((name, layer, rect))
    if not shapes:
        raise LefError("no pin with a RECT")
    return width, height, shapes


def side(rect: tuple[float, float, float, float], width: float, height: float) -> tuple[str, float]:
    """The edge that a pin shape reaches and its place along that edge."""
    x1, y1, x2, y2 = rect
    bottom, top = y1 <= EDGE, y2 >= height - EDGE
    left, right = x1 <= EDGE, x2 >= width - EDGE
    if bottom != top:
        return ("bottom" if bottom else "top"), (x1 + x2) / 2
    if left != right:
        return ("left" if left else "right"), (y1 + y2) / 2
    raise LefError(f"a pin shape at {rect} reaches no single edge of the {width} x {height} um macro")


HEADER = ["Pin", "Layer", "Side", "Place along the side (um)"]


def pin_rows(text: str) -> tuple[float, float, list[list[str]]]:
    """Width, height and one row a pin shape, top edge first."""
    width, height, shapes = read_lef(text)
    rows = []
    for name, layer, rect in shapes:
        edge, place = side(rect, width, height)
        rows.append((name, layer, edge, place))
    rows.sort(key=lambda row: (["top", "left", "right", "bottom"].index(row[2]), row[3], row[0]))
    return width, height, [[name, layer, edge, f"{place:.2f}"] for name, layer, edge, place in rows]


def caption(width: float, height: float) -> str:
    return f"Macro {width:.2f} x {height:.2f} um ({width * height:.0f} um^2), pins from its LEF abstract:"


def pin_table(text: str) -> str:
    """The Markdown table for README, with the macro's size above it."""
    width, height, rows = pin_rows(text)
    lines = [caption(width, height), "", "| " + " | ".join(HEADER) + " |",
             "|" + "|".join("-" * (len(cell) + 2) for cell in HEADER) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def pin_list_table(text: str) -> str:
    """The same as a reStructuredText list table, for the datasheet."""
    width, height, rows = pin_rows(text)
    return f"{caption(width, height)}\n\n{signoff_table.list_table([HEADER] + rows)}"


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4):
        print("usage: pin_table.py MACRO.lef README.md [DATASHEET.rst]", file=sys.stderr)
        return 2
    lef, readme = Path(argv[1]), Path(argv[2])
    try:
        lef_text = lef.read_text()
        text = readme_table.replace_section(readme.read_text(), pin_table(lef_text), "pin")
        if len(argv) == 4:
            datasheet = Path(argv[3])
            _, _, begin, end = readme_table.markers("pin")
            sheet = readme_table.between(datasheet.read_text(), begin, end,
                                         f"\n\n{pin_list_table(lef_text)}\n\n", "the datasheet")
    except (OSError, ValueError) as problem:
        print(f"pin_table: {problem}", file=sys.stderr)
        return 1
    readme.write_text(text)
    if len(argv) == 4:
        datasheet.write_text(sheet)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
