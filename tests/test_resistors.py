# ------------------------------------------------------------------------------
# tests/test_resistors.py    rppd serpentine sizes and limits
# ------------------------------------------------------------------------------

import pytest

from zolin import layers, resistors
from zolin.drawing import Drawing
from zolin.resistors import ResistorError

STEP = 0.005


def boxes(drawing, name):
    return sorted(tuple(round(v, 4) for corner in p.bounding_box()
                        for v in corner)
                  for p in drawing.cell.polygons
                  if (p.layer, p.datatype) == layers.layer(name))


def draw(strips=6, length=20.0, **options):
    drawing = Drawing("probe")
    return drawing, resistors.chain(drawing, 0.48, 1.50, strips, length,
                                    **options)


# -- sizing --------------------------------------------------------------------
def test_chain_reports_its_segments_and_squares():
    _, chain = draw()
    assert chain.segments == ((0.5, 20.0),) * 6
    assert chain.squares == pytest.approx(240)


@pytest.mark.parametrize("target, length, strips", [
    (240, 20.0, 6), (241, 20.0, 7), (450, 37.5, 6), (3, 20.0, 1)])
def test_strips_for_a_target(target, length, strips):
    assert resistors.strips_for(target, length) == strips


def test_non_positive_target_fails():
    with pytest.raises(ResistorError, match="not positive"):
        resistors.strips_for(0, 20.0)


# -- terminals -----------------------------------------------------------------
def test_even_chain_ends_on_the_left():
    _, chain = draw(strips=6)
    assert chain.first[0] == chain.last[0]
    assert chain.last[1] == pytest.approx(1.50 + 5 * 0.68)


@pytest.mark.parametrize("strips", [1, 3])
def test_odd_chain_ends_on_the_right(strips):
    _, chain = draw(strips=strips)
    assert chain.last[0] > chain.first[0] + 20.0


def test_descending_chain_starts_at_the_top():
    _, chain = draw(strips=5, descending=True)
    assert chain.first[1] == pytest.approx(1.50 + 4 * 0.68)
    assert chain.last[1] == pytest.approx(1.50)
    assert chain.last[0] > chain.first[0] + 20.0


def test_descending_chain_covers_the_same_strips():
    up, _ = draw(strips=5)
    down, _ = draw(strips=5, descending=True)
    assert boxes(up, "PolyRes") == boxes(down, "PolyRes")
    assert boxes(up, "Metal1") != boxes(down, "Metal1")


# -- drawn rules ---------------------------------------------------------------
def test_contacts_sit_rppd_c_from_the_salblock():
    drawing, _ = draw(strips=1)
    (block,) = boxes(drawing, "SalBlock")
    contacts = boxes(drawing, "Cont")
    assert block[0] - contacts[0][2] == pytest.approx(0.20)
    assert contacts[-1][0] - block[2] == pytest.approx(0.20)


def test_polyres_matches_the_salblock_along_the_strip():
    drawing, _ = draw(strips=2)
    (block,) = boxes(drawing, "SalBlock")
    for body in boxes(drawing, "PolyRes"):
        assert (body[0], body[2]) == (block[0], block[2])


def test_extblock_and_psd_enclose_the_heads():
    drawing, chain = draw(strips=2)
    heads = boxes(drawing, "GatPoly")
    for name in ("EXTBlock", "pSD"):
        (box,) = boxes(drawing, name)
        assert heads[0][0] - box[0] >= 0.18 - 1e-9
        assert box[3] - heads[-1][3] >= 0.18 - 1e-9
        assert box == pytest.approx(chain.outline)


# -- limits --------------------------------------------------------------------
@pytest.mark.parametrize("options", [
    {"width": 0.50}, {"length": 0.50}, {"pitch": 0.68}])
def test_at_a_limit_is_drawn(options):
    draw(**options)


@pytest.mark.parametrize("options, rule", [
    ({"width": 0.50 - STEP}, "Rppd.a"),
    ({"length": 0.50 - STEP}, "Rppd.e"),
    ({"pitch": 0.68 - STEP}, "Gat.b"),
    ({"width": 0.60, "pitch": 0.78 - STEP}, "Gat.b"),
])
def test_just_past_a_limit_fails(options, rule):
    with pytest.raises(ResistorError, match=rule):
        draw(**options)


@pytest.mark.parametrize("strips", [0, -1, 2.0, True])
def test_bad_strip_count_fails(strips):
    with pytest.raises(ResistorError, match="strip count"):
        draw(strips=strips)


def test_off_grid_length_fails():
    with pytest.raises(ValueError, match="grid"):
        draw(length=20.002)
