# ------------------------------------------------------------------------------
# tests/test_cells.py    slice generator parameters and drawn figures
# ------------------------------------------------------------------------------

import pytest

from zolin import cells, template
from zolin.cells import InverterSize, ParameterError
from zolin.rules import value as R


# -- parameters that break a rule ----------------------------------------------
@pytest.mark.parametrize("gv", [1.0, 0.5])
def test_gv_of_one_or_less_fails(gv):
    with pytest.raises(ParameterError, match="Gv"):
        cells.csl_inv("bad", InverterSize(gv=gv))


def test_width_below_activ_minimum_fails():
    with pytest.raises(ParameterError, match="Act.a"):
        cells.csl_inv("bad", InverterSize(wl=R("Act.a") - 0.005))


def test_length_below_gatpoly_minimum_fails():
    with pytest.raises(ParameterError, match="Gat.a"):
        cells.csl_inv("bad", InverterSize(ll=R("Gat.a") - 0.005))


def test_finger_too_tall_for_template_fails():
    band = template.PMOS_TOP - template.PMOS_BOTTOM
    with pytest.raises(ParameterError, match="template height"):
        cells.csl_inv("bad", InverterSize(wp=2 * band + 0.01))


def test_finger_that_just_fits_is_drawn():
    band = template.PMOS_TOP - template.PMOS_BOTTOM
    cells.csl_inv("ok", InverterSize(wp=2 * band))


def test_gv_just_above_one_is_drawn():
    cells.csl_inv("ok", InverterSize(gv=1.02))


# -- drawn figures -------------------------------------------------------------
def test_x1_is_ten_sites():
    cell = cells.csl_inv()
    (x0, y0), (x1, y1) = cell.bounding_box()
    boundary = [p for p in cell.polygons if p.layer == 189][0]
    (bx0, by0), (bx1, by1) = boundary.bounding_box()
    assert template.sites(bx1 - bx0) == 10
    assert by1 - by0 == pytest.approx(template.HEIGHT)


def test_drain_report_matches_hand_figure():
    # one shared drain strip, contact plus Cnt.f each side, 4 um finger
    strip = 0.16 + 2 * 0.11
    report = cells.drain_report(InverterSize())
    assert report.area_um2 == pytest.approx(strip * 4.0)
    assert report.perimeter_um == pytest.approx(2 * strip + 2 * 4.0)
    assert report.edge_perimeter_um == pytest.approx(2 * strip)


def test_sites_rejects_partial_site():
    with pytest.raises(ValueError):
        template.sites(4.80 + 0.24)


def test_template_is_consistent():
    template.check()
