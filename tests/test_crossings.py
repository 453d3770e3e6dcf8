# ------------------------------------------------------------------------------
# test_crossings.py  crossing record tables
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top-band f0 | at least 90 | 159.07 | MHz | fs_hot | 159.07 | 178.62 | met on the schematic |
| output DC | at least -9, at most 9 | 69.83 | uA | fs_hot | -4.2295 | 69.83 | missed on the schematic |
"""


def test_rows_keep_their_cells_and_order():
    rows = crossings.read_table(TABLE)
    assert rows[0][0] == "Row"
    assert rows[1][:3] == ["top-band f0", "at least 90", "159.07"]
    assert rows[2][2] == "69.83" and rows[2][-1] == "missed on the schematic"


def test_list_table_picks_the_named_columns():
    text = crossings.list_table(crossings.read_table(TABLE), ["Row", "Worst", "Status"])
    lines = text.splitlines()
    assert "   * - output DC" in lines
    index = lines.index("   * - output DC")
    assert lines[index + 1] == "     - 69.83"
    assert lines[index + 2] == "     - missed on the schematic"
    assert "fs_hot" not in text


def test_not_a_table_fails():
    with pytest.raises(ValueError):
        crossings.read_table("f0_top_mhz = 159.07\n")


def test_ragged_line_fails():
    with pytest.raises(ValueError):
        crossings.read_table(TABLE + "| extra | 1 |\n")


def test_missing_column_fails():
    with pytest.raises(ValueError):
        crossings.list_table(crossings.read_table(TABLE), ["Row", "Margin"])


def test_failed_run_is_written_and_flagged():
    part, good = crossings.section("1.1 fs_hot", "", "the run failed (exit 1)", ["Row"])
    assert not good
    assert "No table: the run failed" in part


def test_corner_description():
    corner = {"name": "fs_hot", "process": "fs", "vdd": 1.62, "temp": 85}
    assert crossings.describe(corner) == "fs, 1.62 V, 85 C, passives nominal"
