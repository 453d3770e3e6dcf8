# ------------------------------------------------------------------------------
# test_crossing_summary.py  crossing table of the datasheet
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "doc"))

import crossing_summary  # noqa: E402


def copy_cases(tmp_path):
    target = tmp_path / "crossings"
    shutil.copytree(CASES, target)
    return target


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_sf_cold_run():
    rows = crossing_summary.summary([CASES / "sf_cold"])
    assert rows == [["sf_cold", "135.7", "1.422", "2.583", "1.807", "42.56", "20.17", "-7.737",
                     "1.508", "21.09", "0.5115", "0.0707"]]


def test_names_follow_the_table_order():
    figures = crossing_summary.corner_figures(CASES / "sf_cold")
    assert figures["thd_top"] == "2.5835"
    assert figures["thd_bottom"] == "1.8068"
    assert figures["supply_rejection"] == "42.556"
    assert figures["supply_rejection_alone"] == "20.171"
    assert figures["supply_rejection_ip"] == "8.5028"


def test_two_crossings_keep_their_own_rows():
    rows = crossing_summary.summary([CASES / "sf_cold", CASES / "sf_cold"])
    assert len(rows) == 2 and rows[0] == rows[1]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_run_without_the_one_section_row_fails():
    # fs_hot is a crossing run of an earlier circuit, before the row
    # supply_rejection_alone; a summary that needs it must not pass it by.
    with pytest.raises(crossing_summary.RecordError, match="supply_rejection_alone"):
        crossing_summary.summary([CASES / "fs_hot"])


def test_missing_margins_run_fails(tmp_path):
    folder = copy_cases(tmp_path)
    shutil.rmtree(folder / "margins_sf_cold")
    with pytest.raises(crossing_summary.RecordError, match="margins"):
        crossing_summary.summary([folder / "sf_cold"])


def test_row_count_mismatch_fails(tmp_path):
    folder = copy_cases(tmp_path)
    table = folder / "sf_cold" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(crossing_summary.RecordError, match="table rows against"):
        crossing_summary.summary([folder / "sf_cold"])


def test_figure_that_is_not_a_number_fails(tmp_path):
    folder = copy_cases(tmp_path)
    table = folder / "sf_cold" / "spec" / "table.md"
    text = table.read_text()
    assert "| 135.74 |" in text
    table.write_text(text.replace("| 135.74 |", "| n/a |"))
    with pytest.raises(crossing_summary.RecordError, match="no figure"):
        crossing_summary.summary([folder / "sf_cold"])


def test_missing_values_file_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "sf_cold" / "spec" / "values.csv").unlink()
    with pytest.raises(crossing_summary.RecordError, match="missing"):
        crossing_summary.summary([folder / "sf_cold"])


def test_table_without_header_fails():
    with pytest.raises(crossing_summary.RecordError):
        crossing_summary.table_worst("f0_top 135.74\n")
