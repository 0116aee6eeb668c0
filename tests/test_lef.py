# ----------------------------------------------------------------------------
# test_lef.py    LEF writer of the layout script on a small layout
# ----------------------------------------------------------------------------
import importlib.util

import pya
import pytest

from conftest import ROOT


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("brand_layout", ROOT / "layout" / "brand_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def small_block(script, labels):
    """Two Metal1 strips in the top cell and a Metal2 strip in a subcell, with the given labels."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    script.rect(top, "Metal1", -2.0, -1.0, 8.0, 1.0)
    script.rect(top, "Metal1", -2.0, 3.0, 8.0, 4.0)
    inner = layout.create_cell("inner")
    script.rect(inner, "Metal2", 0.0, 0.0, 2.0, 6.0)
    script.place(top, inner, 3.0, -1.0)
    for text, metal, x, y in labels:
        script.text(top, metal, text, x, y)
    return layout


def section(text, start, end):
    return text.split(start, 1)[1].split(end, 1)[0]


def test_pin_size_and_obstruction(script):
    layout = small_block(script, [("A", "Metal1", 0.0, 0.0)])
    text = script.lef_text(layout.cell("small"), {"A": ("INPUT", "SIGNAL")})

    assert "  ORIGIN 2 1 ;" in text
    assert "  SIZE 10 BY 6 ;" in text
    pin = section(text, "  PIN A\n", "  END A\n")
    assert "DIRECTION INPUT ;" in pin and "USE SIGNAL ;" in pin
    assert "LAYER Metal1 ;" in pin and "RECT -2 -1 8 1 ;" in pin

    obstruction = section(text, "  OBS\n", "  END\n")
    assert "RECT -2 -1 8 1 ;" not in obstruction
    assert section(obstruction, "LAYER Metal1 ;", "LAYER").split() == ["RECT", "-2", "3", "8", "4", ";"]
    assert obstruction.split("LAYER Metal2 ;")[1].split() == ["RECT", "3", "-1", "5", "5", ";"]


def test_label_off_metal_fails(script):
    layout = small_block(script, [("A", "Metal1", 0.0, 2.0)])
    with pytest.raises(SystemExit):
        script.lef_text(layout.cell("small"), {"A": ("INPUT", "SIGNAL")})
