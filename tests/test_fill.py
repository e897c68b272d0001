# ------------------------------------------------------------------------------
# tests/test_fill.py    fill widths, lines and capacitor gates
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import gdstk
import pytest

from zolin import cells, fill, layers, template

CDL = Path(__file__).resolve().parent.parent / "cdl"
FILLS = {name: int(name.rsplit("_", 1)[1]) for name in cells.LIBRARY
         if name.startswith("csl_fill_")}


def shapes(cell, kind, name):
    wanted = getattr(layers, kind)(name)
    return [p for p in cell.polygons if (p.layer, p.datatype) == wanted]


def boxes(cell, kind, name):
    return [tuple(map(tuple, p.bounding_box()))
            for p in shapes(cell, kind, name)]


def draw(name):
    return cells.LIBRARY[name].draw(name)


def drawn_gates(cell):
    """Gate width and length by the line that each gate's contact reaches."""
    lines = {round(template.VBP_Y, 3): "VBP", round(template.VBC_Y, 3): "VBC"}
    vias = [((x0 + x1) / 2, round((y0 + y1) / 2, 3))
            for (x0, y0), (x1, y1) in boxes(cell, "layer", "Via1")]
    gates = {}
    for region in gdstk.boolean(shapes(cell, "layer", "Activ"),
                                shapes(cell, "layer", "GatPoly"), "and"):
        (x0, y0), (x1, y1) = region.bounding_box()
        nets = [lines[y] for x, y in vias if x0 < x < x1]
        assert len(nets) == 1
        gates[nets[0]] = (round(y1 - y0, 3), round(x1 - x0, 3))
    return gates


def stated_gates(name):
    gates = {}
    text = (CDL / f"{name}.cdl").read_text()
    for line in text.splitlines():
        if not line.startswith("M"):
            continue
        net = line.split()[2]
        w = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
        l = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
        assert net not in gates
        gates[net] = (round(w, 3), round(l, 3))
    return gates


def test_the_library_holds_four_fill_widths():
    assert sorted(FILLS.values()) == [1, 2, 4, 8]


@pytest.mark.parametrize("name", sorted(FILLS))
def test_width_is_the_number_of_sites(name):
    ((x0, y0), (x1, y1)), = boxes(draw(name), "layer", "prBoundary")
    assert (x0, y0) == (0, 0)
    assert y1 == pytest.approx(template.HEIGHT)
    assert template.sites(x1 - x0) == FILLS[name]


@pytest.mark.parametrize("name", sorted(FILLS))
def test_rails_and_lines_span_the_width(name):
    cell = draw(name)
    width = FILLS[name] * template.SITE_WIDTH
    rails = boxes(cell, "pin", "Metal1")
    lines = boxes(cell, "pin", template.BIAS_LAYER)
    spans = {round((y0 + y1) / 2, 3): (x0, x1)
             for (x0, y0), (x1, y1) in rails + lines
             if x1 - x0 > width - 1e-6}
    for y in (template.VSS_Y, template.VDD_Y, template.VBP_Y,
              template.VBC_Y):
        assert spans[round(y, 3)] == pytest.approx((0, width))


@pytest.mark.parametrize("name", sorted(FILLS))
def test_gates_are_the_sizes_that_the_cdl_states(name):
    assert drawn_gates(draw(name)) == stated_gates(name)


@pytest.mark.parametrize("name", sorted(FILLS))
def test_gates_are_the_planned_sizes(name):
    sizes = fill.plan(FILLS[name])
    planned = {net: (round(gate.width, 3), round(gate.length, 3))
               for net, gate in (("VBC", sizes.vbc), ("VBP", sizes.vbp))
               if gate}
    assert drawn_gates(draw(name)) == planned


@pytest.mark.parametrize("name", sorted(FILLS))
def test_activ_keeps_clear_of_both_edges(name):
    width = FILLS[name] * template.SITE_WIDTH
    for (x0, _), (x1, _) in boxes(draw(name), "layer", "Activ"):
        assert x0 >= fill.EDGE - 1e-9
        assert x1 <= width - fill.EDGE + 1e-9


def test_narrow_fills_hold_no_device():
    for sites in (1, 2):
        assert fill.plan(sites).vbc is None and fill.plan(sites).vbp is None
    for sites in (3, 4):
        assert fill.plan(sites).vbc is None


def test_vbp_takes_two_thirds_of_a_pair():
    sizes = fill.plan(8)
    total = sizes.vbc.length + sizes.vbp.length
    assert sizes.vbp.length / total == pytest.approx(fill.VBP_SHARE, abs=0.01)
    assert sizes.vbc.width == sizes.vbp.width == fill.WIDTH


# -- room just at and just past each step -----------------------------------
# With 3 sites the VBP capacitor needs 1.17 um between the edges, and with
# 5 sites the pair needs 2.04 um.
@pytest.mark.parametrize("sites, edge, vbc, vbp", [
    (3, 0.135, None, 0.49),
    (3, 0.140, None, None),
    (5, 0.180, 0.49, 0.49),
    (5, 0.185, None, 1.35),
])
def test_room_at_each_step(monkeypatch, sites, edge, vbc, vbp):
    monkeypatch.setattr(fill, "EDGE", edge)
    sizes = fill.plan(sites)
    assert (sizes.vbc.length if sizes.vbc else None) == pytest.approx(vbc)
    assert (sizes.vbp.length if sizes.vbp else None) == pytest.approx(vbp)


@pytest.mark.parametrize("sites", [0, -4, 2.5, 0.5, "4", None, True,
                                   float("nan"), float("inf")])
def test_width_that_cannot_be_drawn_fails(sites):
    with pytest.raises(fill.FillError, match="sites"):
        fill.csl_fill("probe", sites)
