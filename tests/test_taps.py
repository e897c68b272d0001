# ------------------------------------------------------------------------------
# tests/test_taps.py    tap stripes and decoupling
# ------------------------------------------------------------------------------

import pytest

from zolin import layers, taps, template


def stripes(cell):
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == layers.text("Metal4"):
            found[label.text] = label.origin[0]
    return found


def test_stripes_sit_either_side_of_the_centre():
    cell = taps.csl_tap()
    centre = taps.TAP_SITES * template.SITE_WIDTH / 2
    found = stripes(cell)
    assert found["VBP"] == pytest.approx(centre - template.STRIPE_OFFSET)
    assert found["VBC"] == pytest.approx(centre + template.STRIPE_OFFSET)


def test_stripes_run_the_full_height():
    cell = taps.csl_tap()
    metal4 = [p.bounding_box() for p in cell.polygons
              if (p.layer, p.datatype) == layers.layer("Metal4")]
    assert len(metal4) == 2
    for (x0, y0), (x1, y1) in metal4:
        assert (y0, y1) == pytest.approx((0, template.HEIGHT))
        assert x1 - x0 == pytest.approx(template.STRIPE_WIDTH)


def test_vbc_capacitor_is_drawn_as_stated():
    cell = taps.csl_tap()
    activ = [p.bounding_box() for p in cell.polygons
             if (p.layer, p.datatype) == layers.layer("Activ")]
    band = [box for box in activ if box[0][1] == pytest.approx(1.50)]
    heights = sorted(round(y1 - y0, 3) for (x0, y0), (x1, y1) in band)
    assert heights == [3.48, 4.0]


def test_tap_too_narrow_for_both_capacitors_fails():
    with pytest.raises(taps.TapError, match="VBP capacitor"):
        taps.csl_tap("probe", 8)


def test_narrowest_tap_is_drawn():
    taps.csl_tap("probe", 9)
