# ------------------------------------------------------------------------------
# test_sweep_iref.py  band record against iref
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import sweep_iref  # noqa: E402


def test_known_run_log():
    result = sweep_iref.codes_of((CASES / "ac_tt_16u.log").read_text())
    assert sorted(result) == [0, 1, 2, 3, 4, 5]
    assert result[0] == pytest.approx((110.147, -0.191828, 2.19856))
    assert result[5] == pytest.approx((79, -0.00639951, 1.53839))


def test_header_line_is_not_a_code():
    text = (CASES / "ac_tt_16u.log").read_text()
    assert "code  f0/MHz  gain/dB  Q" in text
    sweep_iref.codes_of(text)


def test_code_with_no_peak_is_none():
    result = sweep_iref.codes_of((CASES / "ac_code5_no_peak.log").read_text())
    assert result[5] is None
    assert result[4] is not None


@pytest.mark.parametrize("case", ["ac_missing_code.log", "ac_garbled.log"])
def test_missing_or_garbled_code_fails(case):
    with pytest.raises(ValueError):
        sweep_iref.codes_of((CASES / case).read_text())


def test_repeated_code_fails():
    text = (CASES / "ac_tt_16u.log").read_text() + "code 0  120  -0.2  2.1\n"
    with pytest.raises(ValueError):
        sweep_iref.codes_of(text)


def test_change_in_percent_of_nominal():
    assert sweep_iref.change_pct(110.0, 144.0, 128.0) == pytest.approx(26.5625)
    assert sweep_iref.change_pct(None, 144.0, 128.0) is None
    assert sweep_iref.change_pct(110.0, 144.0, None) is None


@pytest.mark.parametrize("order", [[0, 4, 5], [5, 4, 0], [4, 0, 5]])
def test_extremes_in_any_order(order):
    changes = {0: 26.6, 4: 20.3, 5: 21.2}
    least, greatest = sweep_iref.extremes({code: changes[code] for code in order})
    assert least == (4, 20.3)
    assert greatest == (0, 26.6)


def test_extremes_with_a_missing_code_is_none():
    assert sweep_iref.extremes({0: 26.6, 4: None}) is None
    assert sweep_iref.extremes({}) is None


def test_failed_run_is_recorded():
    good = sweep_iref.codes_of((CASES / "ac_tt_16u.log").read_text())
    values = {iref: good for iref in sweep_iref.IREFS}
    values["24u"] = {code: None for code in sweep_iref.CODES}
    text = sweep_iref.record("tt", (values, {"24u": "no run log"}, "extracted core", "signoff sim"))
    assert "no run log" in text
    assert "cannot be given for every code" in text
