# ------------------------------------------------------------------------------
# test_model_table.py  model table of the datasheet
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_command_tt.log"

spec = importlib.util.spec_from_file_location("model_table", ROOT / "doc" / "model_table.py")
model_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_table)


def corner(text, **changes):
    figures = model_table.parse_figures(text)
    figures.update(changes)
    return figures


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_typical_log():
    figures = model_table.parse_figures(CASE.read_text())
    assert figures["model_f0_mhz"] == pytest.approx(128.963)
    assert figures["transistor_f0_mhz"] == pytest.approx(127.993)
    assert figures["f0_error_pct"] == pytest.approx(0.75841)
    assert figures["budget_temp_pct"] == pytest.approx(-1.80778)


def test_table_is_written(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    folder.joinpath("command.log").write_text(CASE.read_text())
    output = tmp_path / "model.rst"
    model_table.write_rst(model_table.read_corners(tmp_path / "spec"), "test", output)
    text = output.read_text()
    assert "is 0.76% at tt" in text
    assert "   * - Model f0, code 0 (MHz)\n     - 129.0" in text


# ------------------------------------------------------------------------------
# Worst of the corners, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_error_in_both_orders(order):
    text = CASE.read_text()
    tables = {"cold": corner(text, f0_error_pct=0.4), "hot": corner(text, f0_error_pct=-1.9)}
    corners = {name: tables[name] for name in order}
    assert model_table.worst(corners, "f0_error_pct") == (-1.9, "hot")


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_figure_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not line.startswith("noise_f0_pa"))
    with pytest.raises(model_table.LogError):
        model_table.parse_figures(text)


@pytest.mark.parametrize("value", ["nan", "12.3.4", "inf"])
def test_garbled_figure_fails(value):
    text = CASE.read_text().replace("f0_error_pct = 0.75841", f"f0_error_pct = {value}")
    with pytest.raises(model_table.LogError):
        model_table.parse_figures(text)


def test_no_logs_fail(tmp_path):
    with pytest.raises(model_table.LogError):
        model_table.read_corners(tmp_path)


# ------------------------------------------------------------------------------
# Channel's model bench
# ------------------------------------------------------------------------------
CHANNEL_CASE = ROOT / "tests" / "cases" / "channel_model_tt.log"


def test_channel_log():
    figures = model_table.parse_figures(CHANNEL_CASE.read_text(), model_table.CHANNEL_GROUPS)
    assert figures["channel_model_f0_mhz"] == pytest.approx(129.703)
    assert figures["channel_f0_mhz"] == pytest.approx(128.237)
    assert figures["f0_error_pct"] == pytest.approx(1.1433)
    assert figures["channel_model_bw_mhz"] == pytest.approx(38.4513)


def test_channel_table_is_written(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    folder.joinpath("command.log").write_text(CHANNEL_CASE.read_text())
    output = tmp_path / "channel.rst"
    assert model_table.main(["model_table.py", "--channel", str(tmp_path / "spec"), "run",
                             str(output)]) == 0
    text = output.read_text()
    assert "channel's model bench" in text
    assert "largest error of the top-band f0 is 1.14% at tt" in text
    assert "     - 37.8" in text


def test_section_log_is_not_a_channel_log():
    with pytest.raises(model_table.LogError):
        model_table.parse_figures(CASE.read_text(), model_table.CHANNEL_GROUPS)


def test_channel_missing_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    text = "\n".join(line for line in CHANNEL_CASE.read_text().splitlines()
                     if not line.startswith("channel_bw_mhz"))
    folder.joinpath("command.log").write_text(text)
    assert model_table.main(["model_table.py", "--channel", str(tmp_path / "spec"), "run",
                             str(tmp_path / "channel.rst")]) == 1
    assert not (tmp_path / "channel.rst").exists()
