# ------------------------------------------------------------------------------
# test_readme_table.py  results table copy into README.md
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import readme_table  # noqa: E402

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| power | at most 2 | 1.85 |\n"


def test_section_is_replaced_and_rest_kept():
    readme = f"intro\n{readme_table.BEGIN}\nold table\n{readme_table.END}\nafter\n"
    result = readme_table.replace_section(readme, TABLE)
    assert "old table" not in result
    assert "| power | at most 2 | 1.85 |" in result
    assert result.startswith("intro\n") and result.endswith("\nafter\n")


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        readme_table.replace_section("no markers here\n", TABLE)


@pytest.mark.parametrize("text", ["power = 1.85\n", TABLE + "| band_step | 5 |\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "table.md"
    table.write_text(text)
    readme = tmp_path / "README.md"
    readme.write_text(f"{readme_table.BEGIN}\n{readme_table.END}\n")
    script = ROOT / "doc" / "readme_table.py"
    result = subprocess.run([sys.executable, str(script), str(table), str(readme)])
    assert result.returncode != 0
    assert readme.read_text() == f"{readme_table.BEGIN}\n{readme_table.END}\n"


def test_missing_table_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{readme_table.BEGIN}\n{readme_table.END}\n")
    script = ROOT / "doc" / "readme_table.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "none.md"), str(readme)])
    assert result.returncode != 0


def test_datasheet_gets_a_list_table():
    datasheet = f"head\n{readme_table.RST_BEGIN}\nold\n{readme_table.RST_END}\ntail\n"
    result = readme_table.replace_rst_section(datasheet, TABLE)
    assert "old" not in result
    assert "   * - power\n     - at most 2\n     - 1.85" in result
    assert result.startswith("head\n") and result.endswith("\ntail\n")


def test_ragged_table_fails():
    with pytest.raises(ValueError):
        readme_table.list_table("| Row | Limit |\n|---|---|\n| power | at most 2 | 1.85 |\n")


def test_datasheet_without_markers_fails():
    with pytest.raises(ValueError):
        readme_table.replace_rst_section("no markers\n", TABLE)
