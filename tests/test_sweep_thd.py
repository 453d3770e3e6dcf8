# ------------------------------------------------------------------------------
# test_sweep_thd.py  THD record against input amplitude
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import sweep_thd  # noqa: E402


def test_known_run_log():
    result = sweep_thd.thd_of((CASES / "thd_tt_50u.log").read_text())
    assert result == {0: pytest.approx(6.64935), 5: pytest.approx(4.52797)}


def test_fourier_table_is_not_taken_for_a_figure():
    text = (CASES / "thd_tt_50u.log").read_text()
    assert "THD: 6.64935 %" in text
    assert sweep_thd.thd_of(text)[0] == pytest.approx(6.64935)


@pytest.mark.parametrize("case", ["thd_missing_bottom.log", "thd_garbled.log"])
def test_missing_or_garbled_figure_fails(case):
    with pytest.raises(ValueError):
        sweep_thd.thd_of((CASES / case).read_text())


def test_repeated_figure_fails():
    with pytest.raises(ValueError):
        sweep_thd.thd_of("thd_top_pct = 1.0\nthd_top_pct = 2.0\nthd_bottom_pct = 1.0\n")


def test_negative_figure_fails():
    with pytest.raises(ValueError):
        sweep_thd.thd_of("thd_top_pct = -1.0\nthd_bottom_pct = 1.0\n")


@pytest.mark.parametrize("order", [["tt", "ff_cold"], ["ff_cold", "tt"]])
def test_worst_is_the_greatest_in_either_order(order):
    values = {"tt": 2.5, "ff_cold": 2.8}
    assert sweep_thd.worst({corner: values[corner] for corner in order}) == ("ff_cold", 2.8)


def test_worst_with_a_missing_corner_is_none():
    assert sweep_thd.worst({"tt": 2.5, "ff_cold": None}) is None
    assert sweep_thd.worst({}) is None


def test_largest_within_stops_at_the_first_miss():
    points = [(50, 6.6), (5, 0.4), (20, 2.8), (10, 1.2), (30, 3.9), (40, 2.9)]
    assert sweep_thd.largest_within(points, 3.0) == 20


def test_largest_within_stops_at_a_missing_point():
    assert sweep_thd.largest_within([(5, 0.4), (10, None), (20, 1.0)], 3.0) == 5
    assert sweep_thd.largest_within([(5, 3.5), (10, 1.0)], 3.0) is None


def test_amplitude_must_be_in_microamps():
    assert sweep_thd.microamps("50u") == 50
    with pytest.raises(ValueError):
        sweep_thd.microamps("5e-5")


def test_failed_run_is_recorded():
    values = {(amplitude, code): 1.0 for amplitude in sweep_thd.AMPLITUDES for code in (0, 5)}
    values[("50u", 5)] = None
    results = {"tt": (values, {"50u": "no run log"}, "extracted core", "signoff sim")}
    text = sweep_thd.record(results)
    assert "no run log" in text
    assert "The runs below gave no figure." in text
