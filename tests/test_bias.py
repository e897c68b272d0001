# ------------------------------------------------------------------------------
# tests/test_bias.py    replica bias slice against its schematic
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zolin import bias, layers, stages
from zolin.design import REFERENCE, STAGE
from zolin import template as t

CDL = Path(__file__).parent.parent / "cdl" / "csl_bias_ref.cdl"


def devices():
    rows = {}
    for line in CDL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "MX":
            values = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            rows[fields[0]] = (fields[1:-3] if fields[0][0] == "X"
                               else fields[1:5], values)
    return rows


@pytest.fixture(scope="module")
def cell():
    return bias.csl_bias_ref()


def test_width_is_whole_sites(cell):
    (x0, _), (x1, _) = next(p for p in cell.polygons
                            if (p.layer, p.datatype)
                            == layers.layer("prBoundary")).bounding_box()
    assert x0 == 0
    t.sites(x1)


def test_divider_matches_the_schematic():
    rows = devices()
    strips = [values for name, (_, values) in rows.items()
              if name.startswith("XR")]
    assert len(strips) == bias.STRIPS
    assert {float(v["l"]) for v in strips} == {bias.STRIP_LENGTH}
    above = [name for name, (nodes, _) in rows.items()
             if name.startswith("XR") and "VREF" not in nodes[:1]
             and int(name[2:]) <= bias.TAP_AFTER]
    assert len(above) == bias.TAP_AFTER
    assert (bias.STRIPS - bias.TAP_AFTER) / bias.STRIPS == pytest.approx(
        REFERENCE["k"])
    assert {float(v["w"]) for v in strips} == {bias.STRIP_WIDTH}


@pytest.mark.parametrize("name, width, length", [
    ("MRP", STAGE["wp"], STAGE["lp"]),
    ("MRC", STAGE["wc"], STAGE["lc"]),
    ("MRL", STAGE["l_fingers"] * STAGE["wl"], STAGE["ll"]),
    ("MRD", STAGE["wd"], stages.StageSize().ld),
    ("MN1", bias.PAIR_FINGERS * bias.PAIR_FINGER, bias.PAIR_LENGTH),
    ("MN2", bias.PAIR_FINGERS * bias.REF_FINGER, bias.PAIR_LENGTH),
    ("MP1", bias.MIRROR_WIDTH, bias.MIRROR_LENGTH),
    ("MP2", bias.MIRROR_WIDTH, bias.MIRROR_LENGTH),
    ("MT", 4 * bias.FINGER, bias.ROW_LENGTH),
    ("MPC", bias.COPY_WIDTH, bias.COPY_LENGTH),
    ("MNC", 4 * bias.FINGER, bias.ROW_LENGTH),
    ("MNV", 8 * bias.FINGER, bias.ROW_LENGTH),
    ("MPV", bias.DIODE_WIDTH, bias.DIODE_LENGTH),
    ("MSP", bias.PULL_UP_WIDTH, bias.PULL_UP_LENGTH),
    ("MSN", 2 * bias.FINGER, bias.SENSE_LENGTH),
    ("MSK", bias.FINGER, bias.KICK_LENGTH),
    ("MCP", t.PMOS_TOP - t.PMOS_BOTTOM, bias.VBP_CAP_LENGTH),
    ("MCC", 3.48, bias.VBC_CAP_LENGTH),
])
def test_design_values_match_the_schematic(name, width, length):
    _, values = devices()[name]
    assert float(values["w"]) == pytest.approx(width)
    assert float(values["l"]) == pytest.approx(length)


def test_rows_have_no_signal_ports(cell):
    assert {label.text for label in cell.labels} == {"VDD", "VSS", "VBP",
                                                      "VBC"}
