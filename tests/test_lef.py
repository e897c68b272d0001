# ------------------------------------------------------------------------------
# tests/test_lef.py    LEF writer on generated and broken cells
# ------------------------------------------------------------------------------

import gdstk
import pytest

from zolin import cells, layers, lef
from zolin.lef import LefError


def macro_of(name):
    return lef.macro(cells.LIBRARY[name](name))


def test_inverter_pins_and_size():
    text = macro_of("csl_inv_x1")
    assert "SIZE 4.8 BY 6.3 ;" in text
    assert "SITE zolin_site ;" in text
    for pin in ("A", "Y", "VDD", "VSS", "VBP"):
        assert f"  PIN {pin}\n" in text


def test_vbp_is_abutting_power():
    text = macro_of("csl_inv_x1")
    block = text[text.index("PIN VBP"):text.index("END VBP")]
    assert "USE POWER ;" in block and "SHAPE ABUTMENT ;" in block
    assert "LAYER Metal2 ;" in block


def test_tap_stripe_on_metal4():
    text = macro_of("csl_tap")
    block = text[text.index("PIN VBP"):text.index("END VBP")]
    assert "LAYER Metal4 ;" in block


def broken_cell(boundaries=1, labels=((0.2, 0.2),)):
    cell = gdstk.Cell("csl_inv_x1")
    for _ in range(boundaries):
        cell.add(gdstk.rectangle((0, 0), (1, 1), *layers.layer("prBoundary")))
    layer, datatype = layers.pin("Metal1")
    cell.add(gdstk.rectangle((0.1, 0.1), (0.3, 0.3), layer=layer,
                             datatype=datatype))
    layer, texttype = layers.text("Metal1")
    for origin in labels:
        cell.add(gdstk.Label("A", origin, layer=layer, texttype=texttype))
    return cell


def test_label_off_its_pin_fails():
    with pytest.raises(LefError, match="lies on no Metal1 pin"):
        lef.macro(broken_cell(labels=((0.2, 0.2), (0.8, 0.8))))


def test_pin_without_label_fails():
    with pytest.raises(LefError, match="carries 0 labels"):
        lef.macro(broken_cell(labels=()))


@pytest.mark.parametrize("count", [0, 2])
def test_boundary_count_other_than_one_fails(count):
    with pytest.raises(LefError, match="prBoundary"):
        lef.macro(broken_cell(boundaries=count))


def test_unknown_cell_fails():
    cell = gdstk.Cell("nokit_inv")
    cell.add(gdstk.rectangle((0, 0), (1, 1), *layers.layer("prBoundary")))
    with pytest.raises(LefError, match="no port directions"):
        lef.macro(cell)
