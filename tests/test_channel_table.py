# ------------------------------------------------------------------------------
# test_channel_table.py  channel band table over the corners
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import channel_table  # noqa: E402
import corner_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "channel_ac_tt.log"
SCRIPT = ROOT / "doc" / "channel_table.py"


def make_log(f0_values, gain=-1.0, bandwidth=40.0):
    lines = ["code  f0/MHz  gain/dB  bandwidth/MHz"]
    lines += [f"code {code}  {f0}  {gain}  {bandwidth}" for code, f0 in enumerate(f0_values)]
    return "\n".join(lines) + "\n"


def spec_folder(tmp_path, logs: dict) -> Path:
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path / "spec"


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_channel_log_at_typical():
    table = corner_table.parse_log(CASE.read_text())
    assert table[0] == pytest.approx((129.094, -1.32875, 38.2627))
    assert table[5] == pytest.approx((89.8322, -0.851614, 38.8762))


def test_bandwidth_table_reads_the_third_column(tmp_path):
    folder = spec_folder(tmp_path, {"tt": CASE.read_text()})
    output = tmp_path / "table.rst"
    assert subprocess.run([sys.executable, str(SCRIPT), str(folder), "run", str(output)]).returncode == 0
    text = output.read_text()
    bandwidth = text.split("-3 dB bandwidth in MHz")[1]
    assert bandwidth.splitlines()[5].startswith("0       38.3")
    gain = text.split("peak gain in dB")[1].split("-3 dB bandwidth")[0]
    assert "-1.33" in gain


# ------------------------------------------------------------------------------
# Worst-of picks, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_extremes_of_bandwidth_in_both_orders(tmp_path, order):
    logs = {"slow": make_log([100, 95, 90, 85, 80, 75], gain=-1.9, bandwidth=30.0),
            "fast": make_log([150, 140, 130, 120, 110, 100], gain=-0.5, bandwidth=45.0)}
    folder = spec_folder(tmp_path, {name: logs[name] for name in order})
    corners = corner_table.read_corners(folder)
    lines = channel_table.table_lines(corners, 2)
    assert lines[3].endswith("30.0 (slow) / 45.0 (fast)")
    gain_lines = channel_table.table_lines(corners, 1)
    assert gain_lines[3].endswith("-1.90 (slow) / -0.50 (fast)")


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_code_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not line.startswith("code 3"))
    folder = spec_folder(tmp_path, {"tt": text})
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "run",
                             str(tmp_path / "table.rst")])
    assert result.returncode != 0
    assert not (tmp_path / "table.rst").exists()


def test_garbled_line_fails(tmp_path):
    text = CASE.read_text().replace("code 2  112.178", "code 2  11x.178")
    folder = spec_folder(tmp_path, {"tt": text})
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "run",
                             str(tmp_path / "table.rst")])
    assert result.returncode != 0


def test_no_logs_fail(tmp_path):
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "spec"), "run",
                             str(tmp_path / "table.rst")])
    assert result.returncode != 0
