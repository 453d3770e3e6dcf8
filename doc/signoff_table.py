# ------------------------------------------------------------------------------
# signoff_table.py  signoff's results table, read and written as a list table
# ------------------------------------------------------------------------------
# The results table is one Markdown pipe table: a header whose first cell is
# Row, a separator line with one cell a column, and at least one row with as
# many cells as the header. Anything else raises TableError.

import re

SEPARATOR_CELL = re.compile(r":?-+:?")


class TableError(ValueError):
    pass


def cells_of(line: str) -> list[str]:
    if not (len(line) > 1 and line.startswith("|") and line.endswith("|")):
        raise TableError(f"unreadable table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(text: str) -> tuple[list[str], list[list[str]]]:
    """Header and rows of a signoff results table, cells in their order."""
    lines = [line.strip() for line in text.strip().splitlines()]
    if not lines or not lines[0].startswith("|"):
        raise TableError("not a signoff results table")
    header = cells_of(lines[0])
    if header[0] != "Row":
        raise TableError(f"results table header does not start with Row: {lines[0]!r}")
    if len(lines) < 2 or not all(SEPARATOR_CELL.fullmatch(cell) for cell in cells_of(lines[1])):
        raise TableError("results table has no separator line under its header")
    if len(cells_of(lines[1])) != len(header):
        raise TableError(f"separator line with {len(cells_of(lines[1]))} cells "
                         f"under a header of {len(header)}")
    rows = []
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise TableError(f"table line with {len(cells)} cells, not {len(header)}: {line}")
        rows.append(cells)
    if not rows:
        raise TableError("results table has no rows")
    return header, rows


def columns(header: list[str], rows: list[list[str]], names: list[str]) -> list[list[str]]:
    """The named columns of every row, in the order of names."""
    missing = [name for name in names if name not in header]
    if missing:
        raise TableError(f"results table lacks columns {missing}")
    picked = [header.index(name) for name in names]
    return [[row[column] for column in picked] for row in rows]


def list_table(rows: list[list[str]]) -> str:
    """A reStructuredText list table, the first row its header, with no
    newline after the last line."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        for position, cell in enumerate(row):
            out.append(("   * - " if position == 0 else "     - ") + cell)
    return "\n".join(out)
