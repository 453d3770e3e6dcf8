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


# ------------------------------------------------------------------------------
# Second table
# ------------------------------------------------------------------------------

CHANNEL = "| Row | Limit | Worst |\n|---|---|---|\n| power | at most 4 | 3.50 |\n"


def both_tables() -> str:
    begin, end, _, _ = readme_table.markers("channel results")
    return (f"{readme_table.BEGIN}\nsection\n{readme_table.END}\n"
            f"{begin}\nchannel\n{end}\n")


def test_channel_table_leaves_the_section_table():
    result = readme_table.replace_section(both_tables(), CHANNEL, "channel results")
    assert "\nsection\n" in result and "\nchannel\n" not in result
    assert "| power | at most 4 | 3.50 |" in result
    assert "| power | at most 2 | 1.85 |" not in result


def test_section_table_leaves_the_channel_table():
    result = readme_table.replace_section(both_tables(), TABLE)
    assert "\nchannel\n" in result and "\nsection\n" not in result
    assert "| power | at most 2 | 1.85 |" in result


def test_channel_markers_missing_fail():
    readme = f"{readme_table.BEGIN}\n{readme_table.END}\n"
    with pytest.raises(ValueError):
        readme_table.replace_section(readme, CHANNEL, "channel results")


@pytest.mark.parametrize("name", ["", "channel-->", "channel 2"])
def test_garbled_name_fails(name):
    with pytest.raises(ValueError):
        readme_table.markers(name)


def test_named_table_by_command(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(CHANNEL)
    readme = tmp_path / "README.md"
    readme.write_text(both_tables())
    script = ROOT / "doc" / "readme_table.py"
    result = subprocess.run([sys.executable, str(script), "--name", "channel results",
                             str(table), str(readme)])
    assert result.returncode == 0
    text = readme.read_text()
    assert "| power | at most 4 | 3.50 |" in text and "\nsection\n" in text


def test_named_table_missing_from_readme_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(CHANNEL)
    readme = tmp_path / "README.md"
    readme.write_text(f"{readme_table.BEGIN}\n{readme_table.END}\n")
    script = ROOT / "doc" / "readme_table.py"
    result = subprocess.run([sys.executable, str(script), "--name", "channel results",
                             str(table), str(readme)])
    assert result.returncode != 0
    assert readme.read_text() == f"{readme_table.BEGIN}\n{readme_table.END}\n"
