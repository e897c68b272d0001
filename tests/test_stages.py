# ------------------------------------------------------------------------------
# tests/test_stages.py    stage builder parameters and drawn figures
# ------------------------------------------------------------------------------

import pytest

from zolin import layers, stages, template
from zolin.stages import CASCODE, SINGLE, ParameterError, StageSize


def draw(**size):
    return stages.csl_inv("probe", StageSize(**size))


# -- one past each rule --------------------------------------------------------
# ONE is the row of a single M_L finger, 0.50 um / 0.50 um, with M_D as wide,
# on which the rules of L_L and W_L were first worked. WIDE keeps the drawn
# two fingers of M_L and M_D as wide as they are, so that W_L can move with
# L_D on the grid. LEG has fingers of 0.70 um, whose Y strap steps around A.
ONE = dict(l_fingers=1, ll=0.5, wd=0.5)
LEG = dict(ll=0.7, wd=0.5)


def wide(wl, **size):
    return dict(size, wl=wl, wd=wl)


def test_md_length_takes_the_nearest_grid_line():
    assert StageSize(gv=5.001).ld == pytest.approx(1.32)
    assert StageSize(gv=4.5).ld == pytest.approx(1.19)
    assert StageSize(gv=4.49).ld == pytest.approx(1.185)


@pytest.mark.parametrize("size, rule", [
    (dict(gv=1.0), "Gv"),
    (dict(wp=7.995), "grid"),
    (dict(ONE, ll=0.435), "grid"),
    (dict(wc=0.59), "Cnt.c"),
    (dict(source=SINGLE, wp=0.59), "Cnt.c"),
    (wide(0.295, **ONE), "Cnt.c"),
    (dict(wd=0.29, ll=0.9), "Cnt.c: W_D"),
    (dict(wd=0.55), "W_D .* wider"),
    (dict(lc=0.125), "Gat.a"),
    (dict(source=SINGLE, lp=0.125), "Gat.a"),
    (dict(ONE, ll=0.29), "Cnt.d"),
    (dict(wp=8.02), "template height"),
    (wide(0.565), "NW.d"),
    (wide(0.505), "Gat.b"),
    (wide(0.405, **ONE), "M1.b: W_L"),
    (wide(0.45, **LEG), "M1.b: W_L .* below the Y leg"),
    (dict(ONE, ll=0.34), "M1.b: L_L .* Y leg clear of A"),
    (dict(ll=0.35, gv=4.0, wd=0.5), "M1.b: L_L .* Y leg clear of A"),
    (dict(source=SINGLE, lp=0.76), "M1.b: L_P"),
    (dict(wp=1.35), "M1.b: M_P fingers"),
    (dict(wc=6.04), "M1.b: M_C fingers"),
    (dict(l_fingers=0), "fingers"),
    (dict(l_fingers=1.5), "fingers"),
    (dict(l_fingers=True), "fingers"),
])
def test_size_just_past_a_rule_fails(size, rule):
    with pytest.raises(ParameterError, match=rule):
        draw(**size)


@pytest.mark.parametrize("size", [
    dict(ONE, gv=1.02),
    dict(ONE, ll=0.44),
    dict(wc=0.60),
    dict(source=SINGLE, wp=0.60),
    dict(wd=0.30),
    dict(wd=0.5),
    dict(lc=0.13),
    dict(wp=8.0),
    wide(0.41, **ONE),
    wide(0.455, **LEG),
    wide(0.50),
    dict(ONE, ll=0.36),
    dict(ll=0.36, gv=4.0, wd=0.5),
    dict(source=SINGLE, lp=0.765),
    dict(wp=1.36),
    dict(wc=6.03),
    dict(l_fingers=1, wd=0.5),
])
def test_size_at_a_rule_is_drawn(size):
    draw(**size)


@pytest.mark.parametrize("drive", [0, -1, 1.5])
def test_drive_must_be_a_whole_count(drive):
    with pytest.raises(ParameterError, match="drive"):
        stages.csl_inv("probe", StageSize(), drive)


def test_unknown_source_form_fails():
    with pytest.raises(ParameterError, match="form"):
        draw(source="triode")


@pytest.mark.parametrize("size", [dict(p_fingers=1), dict(c_fingers=3)])
def test_finger_count_other_than_two_fails(size):
    with pytest.raises(ParameterError, match="two fingers"):
        draw(**size)


# -- widths --------------------------------------------------------------------
def boundary(cell):
    box = [p for p in cell.polygons
           if (p.layer, p.datatype) == layers.layer("prBoundary")]
    (x0, y0), (x1, y1) = box[0].bounding_box()
    return x1 - x0, y1 - y0


@pytest.mark.parametrize("size, drive, sites", [
    (StageSize(), 1, 10),
    (StageSize(), 2, 20),
    (StageSize(source=SINGLE), 1, 10),
    (StageSize(source=SINGLE, gv=2, **ONE), 1, 7),
    (StageSize(gv=6, **ONE), 1, 11),
    # two fingers of 0.88 um and M_D of 0.30 um, with the stepped strip
    # before it, fill the 10 sites; fingers of 0.90 um take an eleventh
    (StageSize(ll=0.88), 1, 10),
    (StageSize(ll=0.9), 1, 11),
    # past its centred width, a single finger starts at the margin instead
    (StageSize(ll=0.54, l_fingers=1, wd=0.5), 1, 10),
    (StageSize(ll=0.56, l_fingers=1, wd=0.5), 1, 11),
])
def test_stage_width_in_sites(size, drive, sites):
    width, height = boundary(stages.csl_inv("probe", size, drive))
    assert template.sites(width) == sites
    assert height == pytest.approx(template.HEIGHT)


def test_both_forms_have_the_same_ports():
    for form in (CASCODE, SINGLE):
        cell = draw(source=form)
        assert sorted({label.text for label in cell.labels}) == [
            "A", "VBC", "VBP", "VDD", "VSS", "Y"]


# -- drain report --------------------------------------------------------------
STRIP = 0.16 + 2 * 0.11           # shared strip: contact and Cnt.f each side
END = 0.07 + 0.16 + 0.11          # end strip: Cnt.c, contact, Cnt.f


def test_cascode_drain_report_matches_hand_figures():
    report = stages.drain_report(StageSize())
    # Y: M_C's shared drain, 1 um fingers
    assert report.y.area_um2 == pytest.approx(STRIP * 1.0)
    assert report.y.perimeter_um == pytest.approx(2 * STRIP + 2 * 1.0)
    assert report.y.edge_perimeter_um == pytest.approx(2 * STRIP)
    # X: M_P's shared drain, 4 um fingers, and M_C's two end strips
    assert report.x.area_um2 == pytest.approx(STRIP * 4.0 + 2 * END * 1.0)
    assert report.x.perimeter_um == pytest.approx(
        2 * STRIP + 2 * 4.0 + 2 * (2 * END + 2 * 1.0))
    assert report.x.edge_perimeter_um == pytest.approx(
        2 * STRIP + 2 * (2 * END + 1.0))


def test_single_drain_report_is_m_p_drain():
    report = stages.drain_report(StageSize(source=SINGLE))
    assert report.y.area_um2 == pytest.approx(STRIP * 4.0)
    assert report.y.perimeter_um == pytest.approx(2 * STRIP + 2 * 4.0)
    assert report.x.area_um2 == 0


def test_drain_report_scales_with_drive():
    one = stages.drain_report(StageSize())
    four = stages.drain_report(StageSize(), drive=4)
    assert four.y.area_um2 == pytest.approx(4 * one.y.area_um2)
    assert four.x.perimeter_um == pytest.approx(4 * one.x.perimeter_um)


def rects(cell, name):
    return sorted(tuple(round(v, 4) for xy in p.bounding_box() for v in xy)
                  for p in cell.polygons
                  if (p.layer, p.datatype) == layers.layer(name))


def test_drawn_m_c_drain_strip_matches_report():
    cell = draw()
    activ = rects(cell, "Activ")
    # M_C is the PMOS Activ with the short fingers
    m_c = [r for r in activ if r[1] == template.PMOS_BOTTOM
           and r[3] - r[1] == pytest.approx(1.0)]
    assert len(m_c) == 1
    x0, y0, x1, y1 = m_c[0]
    gates = sorted(r for r in rects(cell, "GatPoly")
                   if r[0] > x0 and r[2] < x1 and r[1] < y0)
    assert len(gates) == 2
    drain_width = gates[1][0] - gates[0][2]
    report = stages.drain_report(StageSize())
    assert drain_width * (y1 - y0) == pytest.approx(report.y.area_um2)


# -- buffer --------------------------------------------------------------------
def test_buffer_is_three_x1_bodies_wide():
    width, _ = boundary(stages.csl_buf("probe"))
    assert template.sites(width) == 3 * template.sites(
        stages.plan(StageSize()).width)


def test_buffer_labels_only_its_ports():
    cell = stages.csl_buf("probe")
    assert sorted({label.text for label in cell.labels}) == [
        "A", "VBC", "VBP", "VDD", "VSS", "Y"]
    assert sum(label.text == "A" for label in cell.labels) == 1


def test_buffer_inner_net_is_not_a_pin():
    cell = stages.csl_buf("probe")
    pin = layers.pin("Metal2")
    gate_y = stages.plan(StageSize()).gate_contact_y
    metal2_pins = [p.bounding_box() for p in cell.polygons
                   if (p.layer, p.datatype) == pin]
    assert all(not (y0 < gate_y < y1) for (_, y0), (_, y1) in metal2_pins)


def test_buffer_drive_must_be_a_whole_count():
    with pytest.raises(ParameterError):
        stages.csl_buf("probe", drive=0)


# -- NMOS row ------------------------------------------------------------------
def nmos_activ(cell):
    return [r for r in rects(cell, "Activ") if r[3] <= template.NWELL_Y]


def test_narrow_m_d_sits_against_the_top_past_a_step():
    size = StageSize()
    cell = draw()
    wide, narrow = sorted(nmos_activ(cell))
    top = template.NMOS_BOTTOM + size.wl
    assert wide[1] == pytest.approx(template.NMOS_BOTTOM)
    assert narrow[3] == pytest.approx(top)
    assert narrow[3] - narrow[1] == pytest.approx(size.wd)
    # the step keeps Gat.d from M_D's gate and Cnt.c from the contact before
    md_left = narrow[0] + 0.07
    gates = [r for r in rects(cell, "GatPoly") if r[0] == pytest.approx(md_left)]
    assert len(gates) == 1
    contacts = [r for r in rects(cell, "Cont") if r[1] < top and r[2] <= narrow[0]]
    assert max(r[2] for r in contacts) == pytest.approx(narrow[0] - 0.07)


def test_m_d_as_wide_as_m_l_has_one_activ():
    assert len(nmos_activ(draw(wd=0.5))) == 1


def test_y_strap_steps_clear_of_the_a_pin():
    size = StageSize(**LEG)
    layout = stages.plan(size)
    assert layout.leg_x is not None
    cell = draw(**LEG)
    a_right = layout.input_x + stages.PIN_WIDTH / 2
    pin = layers.pin("Metal1")
    metal = rects(cell, "Metal1") + [
        tuple(round(v, 4) for xy in p.bounding_box() for v in xy)
        for p in cell.polygons if (p.layer, p.datatype) == pin]
    legs = [r for r in metal if r[0] == pytest.approx(layout.leg_x)]
    assert legs and legs[0][0] - a_right >= 0.18 - 1e-9
    assert legs[0][3] == pytest.approx(layout.gate_contact_y + stages.PAD / 2)


def test_drawn_row_needs_no_leg():
    assert stages.plan(StageSize()).leg_x is None
