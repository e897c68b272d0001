# ------------------------------------------------------------------------------
# tests/test_restorer.py    level restorer against its schematic
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zolin import layers, restorer, stages, template
from zolin.devices import END_STRIP, SHARED_STRIP, STEPPED_STRIP
from zolin.stages import StageSize

CDL = Path(__file__).parent.parent / "cdl" / "csl2cmos_x1.cdl"


def devices():
    rows = {}
    for line in CDL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            rows[fields[0]] = (fields[1:5], dict(
                re.findall(r"(\w+)=([\d.]+)u", line)))
    return rows


@pytest.fixture(scope="module")
def cell():
    return restorer.csl2cmos()


def rects(cell, name):
    return [tuple(round(v, 4) for xy in p.bounding_box() for v in xy)
            for p in cell.polygons
            if (p.layer, p.datatype) == layers.layer(name)]


def test_three_bodies_and_the_inverter_wide(cell):
    (box,) = rects(cell, "prBoundary")
    body = template.sites(stages.plan(StageSize()).width)
    assert template.sites(box[2]) == 3 * body + restorer.INVERTER_SITES


def test_labels_only_its_ports(cell):
    assert sorted({label.text for label in cell.labels}) == [
        "A", "VBC", "VBP", "VDD", "VSS", "Y"]
    assert sum(label.text == "Y" for label in cell.labels) == 1


def test_output_strap_sits_on_a_metal2_track(cell):
    (y_label,) = [label for label in cell.labels if label.text == "Y"]
    tracks = y_label.origin[0] / template.METAL2_PITCH
    assert tracks == pytest.approx(round(tracks))


# -- schematic -----------------------------------------------------------------
def test_both_branches_carry_a_whole_x1_source():
    rows = devices()
    for branch in ("1", "2"):
        assert rows["MP" + branch][1] == rows["MP0"][1]
        assert rows["MC" + branch][1] == rows["MC0"][1]


def test_m_i_is_m_l_and_m_d_with_their_gates_joined():
    rows = devices()
    for branch, gate in (("1", "AN"), ("2", "A")):
        nodes_l, size_l = rows["MIL" + branch]
        nodes_d, size_d = rows["MID" + branch]
        assert size_l == rows["ML0"][1]
        assert size_d == rows["MD0"][1]
        assert nodes_l == nodes_d
        assert nodes_l[1] == gate


def test_exactly_one_branch_follows_each_input_state():
    rows = devices()
    gates = {rows[name][0][1] for name in ("MIL1", "MIL2")}
    assert gates == {"A", "AN"}
    assert rows["ML0"][0][:2] == ["AN", "A"]


@pytest.mark.parametrize("name, width, length", [
    ("MPO", restorer.INVERTER_WP, restorer.INVERTER_L),
    ("MNO", restorer.INVERTER_WN, restorer.INVERTER_L),
])
def test_inverter_sizes_match_the_schematic(name, width, length):
    _, values = devices()[name]
    assert float(values["w"]) == pytest.approx(width)
    assert float(values["l"]) == pytest.approx(length)


def test_inverter_gates_are_drawn_at_their_length(cell):
    (box,) = rects(cell, "prBoundary")
    inverter_left = box[2] - restorer.INVERTER_SITES * template.SITE_WIDTH
    gates = [r for r in rects(cell, "GatPoly") if r[0] > inverter_left
             and r[2] - r[0] == pytest.approx(restorer.INVERTER_L)]
    assert len(gates) == 1


def test_joined_gate_bars_only_in_the_branches(cell):
    gate_y = stages.plan(StageSize()).gate_contact_y
    nmos_top = template.NMOS_BOTTOM + StageSize().wl
    pitch = stages.plan(StageSize()).width
    layout = stages.plan(StageSize())
    fingers = StageSize().l_fingers
    # M_D's gate starts past the M_L fingers and the strips between them
    md_left = (layout.nmos_left + END_STRIP + fingers * StageSize().ll
               + (fingers - 1) * SHARED_STRIP + STEPPED_STRIP)
    bars = [r for r in rects(cell, "GatPoly")
            if r[1] > nmos_top and r[3] <= gate_y + 0.16
            and r[2] <= 3 * pitch
            and r[2] % pitch == pytest.approx(md_left)]
    bodies = sorted(int(r[0] // pitch) for r in bars)
    assert bodies == [1, 2]


def test_inverter_one_site_short_fails(monkeypatch):
    monkeypatch.setattr(restorer, "INVERTER_SITES", restorer.INVERTER_SITES - 1)
    with pytest.raises(restorer.RestorerError, match="does not fit"):
        restorer.csl2cmos("probe")
