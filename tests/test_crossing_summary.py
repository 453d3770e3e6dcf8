# ------------------------------------------------------------------------------
# test_crossing_summary.py  crossing table of the datasheet
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossing_summary", ROOT / "doc" / "crossing_summary.py")
crossing_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing_summary)


def copy_cases(tmp_path):
    target = tmp_path / "crossings"
    shutil.copytree(CASES, target)
    return target


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_fs_hot_run():
    rows = crossing_summary.summary([CASES / "fs_hot"])
    assert rows == [["fs_hot", "113.2", "1.444", "2.701", "1.763", "67.07", "-3.102",
                     "1.45", "25.39", "0.6528", "0.0697"]]


def test_names_follow_the_table_order():
    figures = crossing_summary.corner_figures(CASES / "fs_hot")
    assert figures["thd_top"] == "2.701"
    assert figures["thd_bottom"] == "1.7629"
    assert figures["supply_rejection_ip"] == "12.15"


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_margins_run_fails(tmp_path):
    folder = copy_cases(tmp_path)
    shutil.rmtree(folder / "margins_fs_hot")
    with pytest.raises(crossing_summary.RecordError):
        crossing_summary.summary([folder / "fs_hot"])


def test_row_count_mismatch_fails(tmp_path):
    folder = copy_cases(tmp_path)
    table = folder / "fs_hot" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(crossing_summary.RecordError):
        crossing_summary.summary([folder / "fs_hot"])


def test_figure_that_is_not_a_number_fails(tmp_path):
    folder = copy_cases(tmp_path)
    table = folder / "fs_hot" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 113.23 |", "| n/a |"))
    with pytest.raises(crossing_summary.RecordError):
        crossing_summary.summary([folder / "fs_hot"])


def test_table_without_header_fails():
    with pytest.raises(crossing_summary.RecordError):
        crossing_summary.table_worst("f0_top 113.23\n")
