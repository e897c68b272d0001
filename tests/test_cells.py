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


def test_one_finger_of_eight_um_fails():
    with pytest.raises(ParameterError, match="template height"):
        cells.csl_inv("bad", InverterSize(p_fingers=1))


# -- template limits -----------------------------------------------------------
@pytest.mark.parametrize("name, value, rule", [
    ("PMOS_BOTTOM", 1.14 + 0.31 - 0.005, "NW.c"),
    ("PSD_TOP", 5.50 + 0.30 - 0.005, "pSD.i"),
    ("NWELL_TOP", 6.30 + 0.24 + 0.15 - 0.005, "NW.e"),
    ("SUBSTRATE_TIE_Y", 0.08 + 0.07 + 0.03 + 0.155 - 0.005, "pSD.b"),
    ("TAP_INTERVAL", 40.0 + 0.01, "LU.b"),
    ("NMOS_BOTTOM", 0.30 - 0.16 - 0.005, "pSD.j"),
])
def test_template_just_past_a_rule_fails(monkeypatch, name, value, rule):
    monkeypatch.setattr(template, name, value)
    with pytest.raises(ValueError, match=rule):
        template.check()


@pytest.mark.parametrize("name, value", [
    ("PMOS_BOTTOM", 1.14 + 0.31),
    ("PSD_TOP", 5.50 + 0.30),
    ("NWELL_TOP", 6.30 + 0.24 + 0.15),
    ("SUBSTRATE_TIE_Y", 0.08 + 0.07 + 0.03 + 0.155),
    ("TAP_INTERVAL", 40.0),
    ("NMOS_BOTTOM", 0.30 - 0.16),
])
def test_template_at_a_rule_passes(monkeypatch, name, value):
    monkeypatch.setattr(template, name, value)
    template.check()
