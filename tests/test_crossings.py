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


def test_list_table_picks_the_named_columns():
    text = crossings.list_table(TABLE, ["Row", "Worst", "Status"])
    lines = text.splitlines()
    assert "   * - output DC" in lines
    index = lines.index("   * - output DC")
    assert lines[index + 1] == "     - 69.83"
    assert lines[index + 2] == "     - missed on the schematic"
    assert "fs_hot" not in text


def test_not_a_table_fails():
    with pytest.raises(ValueError):
        crossings.list_table("f0_top_mhz = 159.07\n", ["Row"])


def test_ragged_line_fails():
    with pytest.raises(ValueError):
        crossings.list_table(TABLE + "| extra | 1 |\n", ["Row"])


def test_missing_column_fails():
    with pytest.raises(ValueError):
        crossings.list_table(TABLE, ["Row", "Margin"])


def test_garbled_table_is_written_and_flagged():
    part, good = crossings.section("1.1 fs_hot", "| Row |\n| power |\n", "", ["Row"])
    assert not good
    assert "No table: results table has no separator" in part


def test_failed_run_is_written_and_flagged():
    part, good = crossings.section("1.1 fs_hot", "", "the run failed (exit 1)", ["Row"])
    assert not good
    assert "No table: the run failed" in part


def test_corner_description():
    corner = {"name": "fs_hot", "process": "fs", "vdd": 1.62, "temp": 85}
    assert crossings.describe(corner) == "fs, 1.62 V, 85 C, passives nominal"


# ------------------------------------------------------------------------------
# A run's outcome: signoff sim exits 1 when a row misses
# ------------------------------------------------------------------------------
MET = TABLE.replace("missed on the schematic", "met on the schematic")


def test_table_with_a_miss_stands_at_exit_1():
    table, error = crossings.run_outcome(1, TABLE, "")
    assert error == "" and table == TABLE


def test_table_all_met_stands_at_exit_0():
    table, error = crossings.run_outcome(0, MET, "")
    assert error == "" and table == MET


def test_exit_1_with_every_row_met_fails():
    table, error = crossings.run_outcome(1, MET, "crash")
    assert table == "" and "exit 1" in error


def test_exit_0_with_a_missed_row_fails():
    table, error = crossings.run_outcome(0, TABLE, "")
    assert table == "" and "exit 0" in error


def test_exit_2_fails_even_with_a_table():
    table, error = crossings.run_outcome(2, TABLE, "")
    assert table == "" and "exit 2" in error


STRETCH = MET.replace("| 69.83 | uA | fs_hot | -4.2295 | 69.83 | met on the schematic |",
                      "| 69.83 | uA | fs_hot | -4.2295 | 69.83 | missed on the schematic (stretch) |")


def test_stretch_miss_alone_stands_at_exit_0():
    assert STRETCH != MET
    table, error = crossings.run_outcome(0, STRETCH, "")
    assert error == "" and table == STRETCH


def test_exit_1_with_only_a_stretch_miss_fails():
    table, error = crossings.run_outcome(1, STRETCH, "crash")
    assert table == "" and "exit 1" in error


def test_binding_miss_beside_a_stretch_miss_needs_exit_1():
    both = STRETCH + "| power | at most 2 | 2.5 | mW | tt | 2.5 | 2.5 | missed on the schematic |\n"
    assert crossings.run_outcome(1, both, "")[1] == ""
    assert "exit 0" in crossings.run_outcome(0, both, "")[1]


def test_missing_or_garbled_table_fails():
    assert crossings.run_outcome(1, None, "no deck")[1].startswith("the run failed")
    assert crossings.run_outcome(0, "f0 = 1\n", "")[1].startswith("the run failed")
