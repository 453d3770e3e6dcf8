# ------------------------------------------------------------------------------
# test_logic_reports.py  slack and violation figures of the decoder flow
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import parse_reports  # noqa: E402

TIMING      = (CASES / "flow_timing.rpt").read_text()
DRC_ITER0   = (CASES / "flow_route_drc.rpt").read_text()
LOG_ITER0   = (CASES / "flow_route_iter0.log").read_text()
LOG_CLEAN   = (CASES / "flow_route_clean.log").read_text()
ROUTING     = (CASES / "flow_routing.rpt").read_text()


def with_slack(text, old, new):
    assert text.count(f" {old}   slack (MET)") == 1
    status = "VIOLATED" if new.startswith("-") else "MET"
    return text.replace(f" {old}   slack (MET)", f" {new}   slack ({status})")


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_captured_report_gives_each_corner():
    slacks = parse_reports.corner_slacks(TIMING)
    assert slacks == {
        ("slow", "max"): pytest.approx(8.4076, abs=1e-6),
        ("slow", "min"): pytest.approx(1.1056, abs=1e-6),
        ("fast", "max"): pytest.approx(9.4277, abs=1e-6),
        ("fast", "min"): pytest.approx(0.3955, abs=1e-6),
    }


def test_captured_report_worst():
    setup, hold = parse_reports.worst_slacks(parse_reports.corner_slacks(TIMING))
    assert setup == pytest.approx(8.4076, abs=1e-6)
    assert hold  == pytest.approx(0.3955, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    text = with_slack(TIMING, "0.3955", "-0.0250")
    setup, hold = parse_reports.worst_slacks(parse_reports.corner_slacks(text))
    assert hold == pytest.approx(-0.025, abs=1e-6)
    assert setup == pytest.approx(8.4076, abs=1e-6)


# ------------------------------------------------------------------------------
# Worst corner in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, worst", [
    ("2.5000", "3.7500", 2.5),
    ("3.7500", "2.5000", 2.5),
])
def test_setup_takes_the_worse_corner(slow, fast, worst):
    text = with_slack(with_slack(TIMING, "8.4076", slow), "9.4277", fast)
    setup, _ = parse_reports.worst_slacks(parse_reports.corner_slacks(text))
    assert setup == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("slow, fast, worst", [
    ("0.2000", "0.6000", 0.2),
    ("0.6000", "0.2000", 0.2),
])
def test_hold_takes_the_worse_corner(slow, fast, worst):
    text = with_slack(with_slack(TIMING, "1.1056", slow), "0.3955", fast)
    _, hold = parse_reports.worst_slacks(parse_reports.corner_slacks(text))
    assert hold == pytest.approx(worst, abs=1e-6)


# ------------------------------------------------------------------------------
# Missing or garbled timing
# ------------------------------------------------------------------------------

def test_missing_corner_fails():
    text = TIMING.split("corner fast path_delay min")[0]
    with pytest.raises(parse_reports.ReportError):
        parse_reports.corner_slacks(text)


def test_section_without_slack_fails():
    text = TIMING.replace("   slack (MET)", "   slack", 1)
    with pytest.raises(parse_reports.ReportError):
        parse_reports.corner_slacks(text)


def test_repeated_section_fails():
    text = TIMING.replace("corner fast path_delay max", "corner slow path_delay max")
    with pytest.raises(parse_reports.ReportError):
        parse_reports.corner_slacks(text)


def test_section_of_wrong_check_fails():
    text = TIMING.replace("Path Type: min", "Path Type: max")
    with pytest.raises(parse_reports.ReportError):
        parse_reports.corner_slacks(text)


def test_negative_slack_marked_met_fails():
    text = TIMING.replace(" 9.4277   slack (MET)", " -9.4277   slack (MET)")
    with pytest.raises(parse_reports.ReportError):
        parse_reports.corner_slacks(text)


def test_empty_timing_fails():
    with pytest.raises(parse_reports.ReportError):
        parse_reports.corner_slacks("")


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_captured_drc_report_counts_each_violation():
    assert parse_reports.drc_count(DRC_ITER0) == 3
    assert parse_reports.violations(DRC_ITER0, LOG_ITER0, ROUTING) == (3, 0)


def test_clean_route_takes_the_last_iteration():
    assert parse_reports.router_count(LOG_CLEAN) == 0
    assert parse_reports.violations("", LOG_CLEAN, ROUTING) == (0, 0)


def test_unrouted_nets_add_up():
    routing = ROUTING.replace("unrouted nets 0", "unrouted net1\nunrouted nets 1")
    assert parse_reports.violations(DRC_ITER0, LOG_ITER0, routing) == (3, 1)


def test_truncated_drc_report_fails():
    with pytest.raises(parse_reports.ReportError):
        parse_reports.violations("", LOG_ITER0, ROUTING)


def test_garbled_drc_report_fails():
    with pytest.raises(parse_reports.ReportError):
        parse_reports.drc_count("3 violations\n")


def test_route_log_without_count_fails():
    with pytest.raises(parse_reports.ReportError):
        parse_reports.router_count("[INFO DRT-0198] Complete detail routing.\n")


def test_routing_report_without_count_fails():
    with pytest.raises(parse_reports.ReportError):
        parse_reports.open_nets("nets 20\n")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys):
    files = {"timing": TIMING, "drc": "", "route.log": LOG_CLEAN, "routing": ROUTING}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    status = parse_reports.main(["--timing", str(tmp_path / "timing"), "--drc", str(tmp_path / "drc"),
                                 "--route-log", str(tmp_path / "route.log"),
                                 "--routing", str(tmp_path / "routing")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_ns = 8.4076" in lines
    assert "hold_slack_ns = 0.3955" in lines
    assert "violations = 0" in lines


def test_command_fails_on_missing_report(tmp_path):
    (tmp_path / "timing").write_text(TIMING)
    status = parse_reports.main(["--timing", str(tmp_path / "timing"), "--drc", str(tmp_path / "drc"),
                                 "--route-log", str(tmp_path / "route.log"),
                                 "--routing", str(tmp_path / "routing")])
    assert status == 1
