# ------------------------------------------------------------------------------
# tests/test_lef.py    LEF writer on generated and broken cells
# ------------------------------------------------------------------------------

import gdstk
import pytest

from zolin import cells, layers, lef
from zolin.drawing import PORT_PROPERTY
from zolin.lef import LefError


def macro_of(name):
    entry = cells.LIBRARY[name]
    return lef.macro(entry.draw(name), entry.symmetry)


def pin_block(text, net):
    return text[text.index(f"PIN {net}\n"):text.index(f"END {net}\n")]


def test_inverter_pins_and_size():
    text = macro_of("csl_inv_x1")
    assert "SIZE 4.8 BY 6.3 ;" in text
    assert "SITE zolin_site ;" in text
    for pin in ("A", "Y", "VDD", "VSS", "VBP", "VBC"):
        assert f"  PIN {pin}\n" in text


def test_directions_come_from_the_labels():
    text = macro_of("csl_inv_x1")
    assert "DIRECTION INPUT ;" in pin_block(text, "A")
    assert "DIRECTION OUTPUT ;" in pin_block(text, "Y")
    assert "USE GROUND ;" in pin_block(text, "VSS")


@pytest.mark.parametrize("net", ["VBP", "VBC"])
def test_bias_lines_are_abutting_power(net):
    block = pin_block(macro_of("csl_inv_x1"), net)
    assert "USE POWER ;" in block and "SHAPE ABUTMENT ;" in block
    assert "LAYER Metal2 ;" in block


@pytest.mark.parametrize("net", ["VBP", "VBC"])
def test_tap_stripes_on_metal4(net):
    assert "LAYER Metal4 ;" in pin_block(macro_of("csl_tap"), net)


def obstruction_block(text):
    return text[text.index("  OBS\n"):text.index("  END\n", text.index("  OBS\n"))]


def test_cell_vias_are_obstructions():
    cell = cells.LIBRARY["csl2cmos_x1"].draw("csl2cmos_x1")
    vias = {tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in cell.polygons if (p.layer, p.datatype) == layers.layer("Via1")}
    block = obstruction_block(lef.macro(cell))
    rects = block[block.index("LAYER Via1 ;"):].split("LAYER", 2)[1]
    assert rects.count("RECT") == len(vias) > 0
    assert block.index("LAYER Metal1 ;") < block.index("LAYER Via1 ;") \
        < block.index("LAYER Metal2 ;")


def test_cell_without_vias_has_no_cut_obstruction():
    assert "LAYER Via" not in lef.macro(broken_cell())


def test_tap_is_not_flipped_about_y():
    assert "SYMMETRY X ;" in macro_of("csl_tap")
    assert "SYMMETRY X Y ;" in macro_of("csl_inv_x1")


# -- broken cells --------------------------------------------------------------
def broken_cell(boundaries=1, labels=((0.2, 0.2, "INPUT SIGNAL"),)):
    cell = gdstk.Cell("nokit_inv")
    for _ in range(boundaries):
        cell.add(gdstk.rectangle((0, 0), (1, 1), *layers.layer("prBoundary")))
    layer, datatype = layers.pin("Metal1")
    cell.add(gdstk.rectangle((0.1, 0.1), (0.3, 0.3), layer=layer,
                             datatype=datatype))
    layer, texttype = layers.text("Metal1")
    for x, y, port in labels:
        label = gdstk.Label("A", (x, y), layer=layer, texttype=texttype)
        if port is not None:
            label.set_gds_property(PORT_PROPERTY, port)
        cell.add(label)
    return cell


def test_broken_cell_helper_is_sound():
    assert "PIN A" in lef.macro(broken_cell())


def test_label_off_its_pin_fails():
    with pytest.raises(LefError, match="lies on no Metal1 pin"):
        lef.macro(broken_cell(labels=((0.2, 0.2, "INPUT SIGNAL"),
                                      (0.8, 0.8, "INPUT SIGNAL"))))


def test_pin_without_label_fails():
    with pytest.raises(LefError, match="carries 0 labels"):
        lef.macro(broken_cell(labels=()))


@pytest.mark.parametrize("count", [0, 2])
def test_boundary_count_other_than_one_fails(count):
    with pytest.raises(LefError, match="prBoundary"):
        lef.macro(broken_cell(boundaries=count))


@pytest.mark.parametrize("port", [None, "", "INPUT", "SIDEWAYS SIGNAL",
                                  "INPUT CLOCKED", "INOUT POWER ROUND",
                                  "INOUT POWER ABUTMENT EXTRA"])
def test_missing_or_garbled_port_property_fails(port):
    with pytest.raises(LefError, match="port property"):
        lef.macro(broken_cell(labels=((0.2, 0.2, port),)))


def test_labels_that_disagree_fail():
    with pytest.raises(LefError, match="disagree"):
        lef.macro(broken_cell(labels=((0.2, 0.2, "INPUT SIGNAL"),
                                      (0.25, 0.25, "OUTPUT SIGNAL"))))


def test_port_labelled_off_the_metals_fails():
    cell = broken_cell()
    layer, datatype = layers.layer("Activ")
    label = gdstk.Label("Y", (0.2, 0.2), layer=layer, texttype=datatype)
    label.set_gds_property(PORT_PROPERTY, "OUTPUT SIGNAL")
    cell.add(label)
    with pytest.raises(LefError, match=r"no metal pin shape for \['Y'\]"):
        lef.macro(cell)
