# ------------------------------------------------------------------------------
# test_corner_table.py  f0 table over the corners
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ac_tt.log"

spec = importlib.util.spec_from_file_location("corner_table", ROOT / "doc" / "corner_table.py")
corner_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corner_table)


def make_log(f0_values, quality=1.8):
    lines = ["code  f0/MHz  gain/dB  Q"]
    lines += [f"code {code}  {f0}  -0.3  {quality}" for code, f0 in enumerate(f0_values)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_log_of_typical_run():
    table = corner_table.parse_log(CASE.read_text())
    assert sorted(table) == [0, 1, 2, 3, 4, 5]
    assert table[0] == pytest.approx((127.996, -0.316666, 2.24324))
    assert table[5] == pytest.approx((89.1626, -0.0836891, 1.53712))


# ------------------------------------------------------------------------------
# Worst-of picks, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_extremes_in_both_orders(order):
    logs = {
        "slow": corner_table.parse_log(make_log([100, 95, 90, 85, 80, 75], quality=1.4)),
        "fast": corner_table.parse_log(make_log([150, 140, 130, 120, 110, 100], quality=2.3)),
    }
    corners = {name: logs[name] for name in order}
    (low, low_corner), (high, high_corner) = corner_table.extremes(corners, 0, 0)
    assert (low, low_corner, high, high_corner) == (100, "slow", 150, "fast")
    (low_q, low_q_corner), _ = corner_table.extremes(corners, 5, 2)
    assert (low_q, low_q_corner) == (1.4, "slow")


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_code_fails():
    with pytest.raises(corner_table.LogError):
        corner_table.parse_log(make_log([150, 140, 130, 120, 110]))


def test_garbled_line_fails():
    text = make_log([150, 140, 130, 120, 110, 100]).replace("code 3  120", "code 3  nan")
    with pytest.raises(corner_table.LogError):
        corner_table.parse_log(text)


def test_code_without_peak_fails():
    with pytest.raises(corner_table.LogError):
        corner_table.parse_log(make_log([150, 140, 130, 120, 110, 0]))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(corner_table.LogError):
        corner_table.read_corners(tmp_path)
