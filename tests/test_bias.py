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


NG = {fields[0]: re.search(r"ng=(\d+)", line)[1]
      for line in CDL.read_text().splitlines()
      if (fields := line.split()) and fields[0][0] == "M"}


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


S = bias.S
BAND = t.PMOS_TOP - t.PMOS_BOTTOM


@pytest.mark.parametrize("name, width, length, fingers", [
    ("MRP", STAGE["wp"], STAGE["lp"], 2),
    ("MRC", STAGE["wc"], STAGE["lc"], 2),
    ("MRL", STAGE["l_fingers"] * STAGE["wl"], STAGE["ll"], STAGE["l_fingers"]),
    ("MRD", STAGE["wd"], stages.StageSize().ld, 1),
    ("MN1", bias.PAIR_FINGERS * bias.PAIR_FINGER, bias.PAIR_LENGTH,
     bias.PAIR_FINGERS),
    ("MN2", bias.PAIR_FINGERS * bias.REF_FINGER, bias.PAIR_LENGTH,
     bias.PAIR_FINGERS),
    ("MP1", 2 * bias.MIRROR_WIDTH, bias.MIRROR_LENGTH, 2),
    ("MP2", 2 * bias.MIRROR_WIDTH, bias.MIRROR_LENGTH, 2),
    ("MT", bias.TAIL_FINGERS * bias.FINGER, bias.ROW_LENGTH,
     bias.TAIL_FINGERS),
    ("MNR", bias.FINGER, bias.REFERENCE_LENGTH, 1),
    ("MPR", bias.COPY_WIDTH, bias.COPY_LENGTH, 1),
    ("MPC", 2 * bias.COPY_WIDTH, bias.COPY_LENGTH, 2),
    ("MNC", bias.NC_FINGERS * bias.FINGER, bias.ROW_LENGTH, bias.NC_FINGERS),
    ("MNV", bias.SINK_FINGERS * bias.FINGER, bias.ROW_LENGTH,
     bias.SINK_FINGERS),
    ("MPV", bias.DIODE_FINGERS * bias.DIODE_WIDTH, bias.DIODE_LENGTH,
     bias.DIODE_FINGERS),
    ("MDA", 2 * bias.FINGER, S["comparator_length"], 2),
    ("MDB", 2 * bias.FINGER, S["offset_length"], 2),
    ("MDT", bias.FINGER, S["comparator_length"], 1),
    ("MDM", S["mirror_width"], S["comparator_length"], 1),
    ("MDO", S["mirror_width"], S["comparator_length"], 1),
    ("MDI", S["down_buffer_width"], S["switch_length"], 1),
    ("MDJ", S["weak_width"], S["weak_length"], 1),
    ("MDL", S["limiter_width"], S["limiter_length"], 1),
    ("MDP", S["down_switch_width"], S["switch_length"], 1),
    ("MDN", bias.FINGER, S["switch_length"], 1),
    ("MDC", S["down_cap_width"], S["down_cap_length"], 1),
    ("MDK", S["down_pull_fingers"] * bias.FINGER, S["pull_length"],
     S["down_pull_fingers"]),
    ("MUA", 2 * bias.FINGER, S["offset_length"], 2),
    ("MUB", 2 * bias.FINGER, S["comparator_length"], 2),
    ("MUT", bias.FINGER, S["comparator_length"], 1),
    ("MUM", S["mirror_width"], S["comparator_length"], 1),
    ("MUO", S["mirror_width"], S["comparator_length"], 1),
    ("MUS", S["sense_width"], S["sense_length"], 1),
    ("MUR", 2 * bias.FINGER, S["up_ref_length"], 2),
    ("MUP", S["up_switch_width"], S["switch_length"], 1),
    ("MUQ", S["up_switch_width"], S["switch_length"], 1),
    ("MUN", bias.FINGER, S["switch_length"], 1),
    ("MUG", bias.FINGER, S["switch_length"], 1),
    ("MUL", bias.FINGER, S["up_limit_length"], 1),
    ("MUC", S["up_cap_fingers"] * bias.FINGER, S["up_cap_length"],
     S["up_cap_fingers"]),
    ("MUK", S["up_pull_width"], S["pull_length"], 1),
    ("MVS", S["vbc_sense_width"], S["vbc_sense_length"], 1),
    ("MVR", bias.FINGER, S["vbc_ref_length"], 1),
    ("MVP", bias.FINGER, S["switch_length"], 1),
    ("MVN", S["weak_width"], S["weak_length"], 1),
    ("MVK", bias.FINGER, S["pull_length"], 1),
    ("MCP", 3 * BAND, bias.VBP_CAP_LENGTH, 3),
    ("MCC", 3.48, bias.VBC_CAP_LENGTH, 1),
])
def test_design_values_match_the_schematic(name, width, length, fingers):
    _, values = devices()[name]
    assert float(values["w"]) == pytest.approx(width)
    assert float(values["l"]) == pytest.approx(length)
    assert int(NG[name]) == fingers


def test_every_device_of_the_schematic_is_listed():
    listed = {"MRP", "MRC", "MRL", "MRD", "MN1", "MN2", "MP1", "MP2", "MT",
              "MNR", "MPR", "MPC", "MNC", "MNV", "MPV",
              "MDA", "MDB", "MDT", "MDM", "MDO", "MDI", "MDJ", "MDL", "MDP",
              "MDN", "MDC", "MDK",
              "MUA", "MUB", "MUT", "MUM", "MUO", "MUS", "MUR", "MUP", "MUQ",
              "MUN", "MUG", "MUL", "MUC", "MUK",
              "MVS", "MVR", "MVP", "MVN", "MVK", "MCP", "MCC"}
    assert {name for name in devices() if name[0] == "M"} == listed


def test_rows_have_no_signal_ports(cell):
    assert {label.text for label in cell.labels} == {"VDD", "VSS", "VBP",
                                                      "VBC"}
