# ------------------------------------------------------------------------------
# test_sweep_sources.py  supply rejection record against the source at in
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import sweep_sources  # noqa: E402


def known():
    return sweep_sources.sources_of((CASES / "psrr_sources_tt.log").read_text())


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------


def test_known_run_log():
    psrr, f0 = known()
    assert psrr[("vss", 50)] == pytest.approx(30.0872, abs=1e-4)
    assert psrr[("vdd", 50)] == pytest.approx(33.5584, abs=1e-4)
    assert psrr[("vss", 200)] == pytest.approx(16.6906, abs=1e-4)
    assert psrr[("vdd", 200)] == pytest.approx(33.3098, abs=1e-4)
    assert psrr[("vss", 0)] == pytest.approx(33.6374, abs=1e-4)
    assert psrr["quiet"] == pytest.approx(18.3172, abs=1e-4)
    assert f0[("vss", 200)] == pytest.approx(127.091, abs=1e-3)
    assert f0["quiet"] == pytest.approx(127.996, abs=1e-3)


def test_every_case_is_read():
    psrr, f0 = known()
    assert len(psrr) == len(f0) == 2 * len(sweep_sources.SIZES_FF) + 1


def test_meas_lines_are_not_taken_for_figures():
    assert "fpeak               =" in (CASES / "psrr_sources_tt.log").read_text()
    assert "fpeak" not in known()[1]


@pytest.mark.parametrize("case", ["psrr_sources_missing_quiet.log", "psrr_sources_garbled.log"])
def test_missing_or_garbled_figure_fails(case):
    with pytest.raises(ValueError):
        sweep_sources.sources_of((CASES / case).read_text())


def test_non_positive_f0_fails():
    text = (CASES / "psrr_sources_tt.log").read_text()
    with pytest.raises(ValueError):
        sweep_sources.sources_of(text.replace("f0_vdd_100f_mhz = 128.092", "f0_vdd_100f_mhz = 0"))


# ------------------------------------------------------------------------------
# Worst corner of the psrr run
# ------------------------------------------------------------------------------


def test_alone_is_the_least_of_both_rails():
    assert sweep_sources.alone_of((CASES / "psrr_alone_tt.log").read_text()) == pytest.approx(30.0873)
    assert sweep_sources.alone_of((CASES / "psrr_alone_ss_cold.log").read_text()) == pytest.approx(25.425)


def test_garbled_alone_fails():
    with pytest.raises(ValueError):
        sweep_sources.alone_of((CASES / "psrr_alone_garbled.log").read_text())


@pytest.mark.parametrize("order", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_worst_is_the_lowest_in_either_order(order):
    values = {"tt": 30.1, "ss_cold": 25.4}
    assert sweep_sources.worst({corner: values[corner] for corner in order}) == "ss_cold"


def run_folder(root: Path, logs: dict[str, str]) -> Path:
    for corner, case in logs.items():
        (root / corner).mkdir()
        shutil.copy(CASES / case, root / corner / "run.log")
    return root


@pytest.mark.parametrize("order", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_worst_corner_from_a_run_folder(tmp_path, order):
    folder = run_folder(tmp_path, {"tt": "psrr_alone_tt.log", "ss_cold": "psrr_alone_ss_cold.log"})
    alone = sweep_sources.alone_by_corner(folder, order)
    assert alone == {"tt": pytest.approx(30.0873), "ss_cold": pytest.approx(25.425)}
    assert sweep_sources.worst(alone) == "ss_cold"


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_sources.alone_by_corner(tmp_path / "psrr", ["tt"])


def test_missing_corner_log_fails(tmp_path):
    folder = run_folder(tmp_path, {"tt": "psrr_alone_tt.log"})
    with pytest.raises(ValueError, match="ss_cold"):
        sweep_sources.alone_by_corner(folder, ["tt", "ss_cold"])


def test_garbled_corner_log_fails(tmp_path):
    folder = run_folder(tmp_path, {"tt": "psrr_alone_tt.log", "ss_cold": "psrr_alone_garbled.log"})
    with pytest.raises(ValueError, match="ss_cold"):
        sweep_sources.alone_by_corner(folder, ["tt", "ss_cold"])


def test_corners_come_from_the_configuration_and_its_include(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_cold"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n\n[[corner]]\nname = "fs_hot"\n')
    assert sweep_sources.corners_of(config) == ["fs_hot", "tt", "ss_cold"]


# ------------------------------------------------------------------------------
# Source rule and record
# ------------------------------------------------------------------------------


def test_largest_kept_stops_at_the_first_miss():
    points = [(200, 16.7), (0, 33.6), (50, 30.1), (25, 35.2), (100, 23.3), (150, 31.0)]
    assert sweep_sources.largest_kept(points, 30.0) == 50


def test_largest_kept_stops_at_a_missing_point():
    assert sweep_sources.largest_kept([(0, 33.6), (25, None), (50, 31.0)], 30.0) == 0
    assert sweep_sources.largest_kept([(0, 29.9), (25, 31.0)], 30.0) is None


def test_kept_sizes_lists_every_kept_value():
    points = [(100, 30.8), (0, 25.5), (50, 36.8), (25, 29.6), (200, None), (150, 23.3)]
    assert sweep_sources.kept_sizes(points, 30.0) == [50, 100]
    assert sweep_sources.kept_sizes([(0, 25.5), (25, 25.4)], 30.0) == []


def test_miss_is_marked():
    assert sweep_sources.marked(29.99) == "29.99 (miss)"
    assert sweep_sources.marked(30.0) == "30.00"
    assert sweep_sources.marked(None) == "--"


def test_record_keeps_misses_and_failures():
    results = {"tt": known(), "ss_cold": None}
    text = sweep_sources.record(results, {"ss_cold": "no run log"}, "extracted core",
                                "signoff sim", Path("build/x"), {"tt": 30.1, "ss_cold": 25.4})
    assert "Generated by doc/sweep_sources.py" in text
    assert "16.69 (miss)" in text
    assert "18.32 (miss)" in text
    assert "no run log" in text
    assert "which is ss_cold" in text


def test_record_states_the_source_rule():
    text = sweep_sources.record({"tt": known()}, {}, "extracted core", "signoff sim",
                                Path("build/x"), {"tt": 30.1})
    lines = text.splitlines()
    at = lines.index("   * - vss")
    assert lines[at + 1:at + 3] == ["     - 50", "     - 0, 25, 50"]
    at = lines.index("   * - vdd")
    assert lines[at + 1:at + 3] == ["     - 200", "     - 0, 25, 50, 100, 150, 200"]
