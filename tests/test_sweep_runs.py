# ------------------------------------------------------------------------------
# test_sweep_runs.py  log reading shared by the sweeps
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import sweep_runs  # noqa: E402


def test_figures_keep_every_value_in_order():
    found = sweep_runs.figures("q_min = 2.2\nfpeak               =  7.9e+07\nq_min = 1.5e0\n")
    assert found == {"q_min": [2.2, 1.5]}


def test_single_needs_exactly_one_value():
    found = sweep_runs.figures("a = 1\nb = 2\nb = 3\n")
    assert sweep_runs.single(found, "a") == 1
    with pytest.raises(ValueError):
        sweep_runs.single(found, "b")
    with pytest.raises(ValueError):
        sweep_runs.single(found, "c")


def test_netlist_names_extracted_and_schematic_cells():
    text = (CASES / "cells_extracted_core.spice").read_text()
    assert sweep_runs.netlist(text) == "extracted core, schematic bias, outmirror"


def test_netlist_without_headers_fails():
    with pytest.raises(ValueError):
        sweep_runs.netlist(".subckt core a b\n.ends\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_runs.read_log(tmp_path)


def test_command_lists_every_value():
    command = sweep_runs.command_of("thd", "tt", "amplitude", ["5u", "50u"], Path("build/x"), 2)
    assert command[command.index("--at") + 1] == "amplitude=5u,50u"
    assert command[command.index("--corner") + 1] == "tt"
