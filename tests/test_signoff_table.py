# ------------------------------------------------------------------------------
# test_signoff_table.py  reading signoff's results table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import signoff_table  # noqa: E402

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SMALL = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top-band f0 | at least 90 | 159.07 | MHz | fs_hot | 159.07 | 178.62 | met on the schematic |
| output DC | at least -9, at most 9 | 69.83 | uA | fs_hot | -4.2295 | 69.83 | missed on the schematic |
"""


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_known_run_table():
    # A crossing run's table: Worst is Least in the fall row and Greatest in
    # the peak gain row, so a swap of any two figure columns changes a row.
    header, rows = signoff_table.read_table(
        (CASES / "crossings" / "sf_cold" / "spec" / "table.md").read_text())
    assert header == HEADER
    assert len(rows) == 17
    assert rows[0][0] == "top-band f0 (code 0), extracted core"
    assert rows[2] == ["smallest fall of f0 from one code to the next, codes 0 to 5",
                       "at least 0.1", "5.0494", "%", "sf_cold", "5.0494", "8.3287",
                       "met on the schematic"]
    assert rows[10] == ["worst distance of the peak gain from 0 dB, codes 0 and 5", "at most 2",
                        "0.97044", "dB", "sf_cold", "0.58702", "0.97044", "met on the schematic"]
    assert rows[1][3] == ""
    assert rows[-1][0] == "smallest step of f0 between adjacent codes, codes 0 to 5"


def test_known_small_table():
    header, rows = signoff_table.read_table(SMALL)
    assert header == HEADER
    assert rows == [
        ["top-band f0", "at least 90", "159.07", "MHz", "fs_hot", "159.07", "178.62",
         "met on the schematic"],
        ["output DC", "at least -9, at most 9", "69.83", "uA", "fs_hot", "-4.2295", "69.83",
         "missed on the schematic"],
    ]


def test_columns_follow_the_names_given():
    header, rows = signoff_table.read_table(SMALL)
    assert signoff_table.columns(header, rows, ["Greatest", "Least", "Worst"]) == [
        ["178.62", "159.07", "159.07"], ["69.83", "-4.2295", "69.83"]]
    with pytest.raises(signoff_table.TableError, match="Margin"):
        signoff_table.columns(header, rows, ["Row", "Margin"])


def test_list_table_form():
    text = signoff_table.list_table([["Row", "Unit"], ["ratio", ""]])
    assert text == (".. list-table::\n   :header-rows: 1\n\n"
                    "   * - Row\n     - Unit\n   * - ratio\n     - ")


# ------------------------------------------------------------------------------
# Garbled, missing or empty table
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, problem", [
    (SMALL + "| extra | 1 |\n", "2 cells"),
    (SMALL.replace("| output DC | at least -9, at most 9 |", "| output DC |"), "7 cells"),
    ("\n".join(line for index, line in enumerate(SMALL.splitlines()) if index != 1),
     "no separator"),
    (SMALL.replace("|---|---|---|---|---|---|---|---|", "|---|---|---|"), "separator line with 3"),
    (SMALL.replace("| Row |", "| Name |", 1), "does not start with Row"),
    (SMALL.replace("\n| output DC", "\n\n| output DC"), "unreadable"),
    (SMALL + "note: run of 2026-12-24\n", "unreadable"),
])
def test_garbled_table_fails(text, problem):
    with pytest.raises(signoff_table.TableError, match=problem):
        signoff_table.read_table(text)


@pytest.mark.parametrize("text", ["", "  \n\n", "f0_top = 135.74\n", "\n".join(SMALL.splitlines()[:2])])
def test_missing_or_empty_table_fails(text):
    with pytest.raises(signoff_table.TableError):
        signoff_table.read_table(text)
