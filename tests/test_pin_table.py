# ------------------------------------------------------------------------------
# test_pin_table.py  the macro's pin table from its LEF abstract
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import pin_table  # noqa: E402

# A 100 x 50 um macro with a pin on each side and a full-width strap on top
LEF = """VERSION 5.7 ;
MACRO m
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN a
    PORT
      LAYER met2 ;
        RECT 10.000 0.000 10.300 20.000 ;
    END
  END a
  PIN b
    PORT
      LAYER met3 ;
        RECT 0.000 30.000 4.000 30.500 ;
    END
  END b
  PIN c
    PORT
      LAYER met3 ;
        RECT 96.000 12.000 100.000 12.500 ;
    END
  END c
  PIN vdd
    PORT
      LAYER met4 ;
        RECT 0.000 47.000 100.000 50.000 ;
    END
  END vdd
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 100.000 50.000 ;
  END
END m
END LIBRARY
"""


def test_sides_layers_and_places():
    width, height, rows = pin_table.pin_rows(LEF)
    assert (width, height) == (100.0, 50.0)
    assert rows == [["vdd", "met4", "top", "50.00"], ["b", "met3", "left", "30.25"],
                    ["c", "met3", "right", "12.25"], ["a", "met2", "bottom", "10.15"]]


def test_bottom_and_top_not_swapped():
    flipped = LEF.replace("RECT 10.000 0.000 10.300 20.000", "RECT 10.000 30.000 10.300 50.000")
    _, _, rows = pin_table.pin_rows(flipped)
    assert ["a", "met2", "top", "10.15"] in rows


def test_pin_inside_the_macro_fails():
    inner = LEF.replace("RECT 96.000 12.000 100.000 12.500", "RECT 60.000 12.000 64.000 12.500")
    with pytest.raises(pin_table.LefError, match="reaches no single edge"):
        pin_table.pin_rows(inner)


def test_missing_size_fails():
    with pytest.raises(pin_table.LefError, match="no SIZE"):
        pin_table.pin_rows(LEF.replace("SIZE 100.000 BY 50.000 ;", ""))


def test_garbled_rect_fails():
    with pytest.raises(pin_table.LefError, match="four numbers"):
        pin_table.pin_rows(LEF.replace("RECT 0.000 30.000 4.000 30.500", "RECT 0.000 30.000 4.0x0 30.500"))


def test_no_pins_fails():
    with pytest.raises(pin_table.LefError, match="no pin"):
        pin_table.pin_rows("SIZE 1 BY 1 ;\nEND LIBRARY\n")


def test_readme_section_written(tmp_path):
    lef = tmp_path / "m.lef"
    lef.write_text(LEF)
    readme = tmp_path / "README.md"
    begin, end, _, _ = pin_table.readme_table.markers("pin")
    readme.write_text(f"before\n{begin}\nold\n{end}\nafter\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "pin_table.py"), str(lef), str(readme)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert "| vdd | met4 | top | 50.00 |" in text and "old" not in text
    assert text.startswith("before\n") and text.endswith("after\n")


def test_missing_lef_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("x\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "pin_table.py"), str(tmp_path / "none.lef"),
                             str(readme)], capture_output=True, text=True)
    assert result.returncode == 1
