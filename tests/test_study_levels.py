# ------------------------------------------------------------------------------
# tests/test_study_levels.py    levels study comparison and netlist writer
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

STUDY = Path(__file__).parent.parent / "study" / "levels"


def load(name):
    spec = importlib.util.spec_from_file_location(f"levels_{name}",
                                                  STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


compare = load("compare")
netlist = load("netlist")

STEP = 1e-4

# tt and 27 °C of the schematic run, rounded
TYPICAL = {
    "vdd_v": 1.2, "voh_v": 0.87, "vbp_v": 0.648, "vbc_v": 0.291,
    "vsd_mp_v": 0.252, "vdss_mp_v": 0.202, "vsd_mc_v": 0.078,
    "vdss_mc_v": 0.215, "stack_v": -0.087, "vt_md_v": 0.222,
    "vth_v": 0.549, "vt_ml_v": 0.285, "ml_share_pct": 75.1,
    "head_start_ua": 13.76,
    "knee_v": 0.99, "headroom_v": 0.12, "onset_headroom_v": 0.08,
    "vdss_headroom_v": 0.139,
}


def log(values):
    return "".join(f"figure {name} {value}\n" for name, value in values.items())


def with_threshold_ratio(value):
    """Figures whose Table I V_TH - V_t is value times the simulated one."""
    values = dict(TYPICAL)
    predicted = (values["voh_v"] - values["vt_ml_v"]) / math.sqrt(6)
    values["vth_v"] = values["vt_ml_v"] + predicted / value
    return values


def with_headroom_ratio(value):
    values = dict(TYPICAL)
    values["vdss_headroom_v"] = value * values["headroom_v"]
    return values


def threshold_ratio(values):
    return compare.row("tt_27", *compare.threshold(values, 5.0))[-1]


def headroom_ratio(values):
    return compare.row("tt_27", *compare.headroom(values))[-1]


def write_run(folder, values_of=lambda corner: TYPICAL):
    (folder / "schematic.inc").write_text(netlist.write())
    for corner in compare.CORNERS:
        (folder / corner).mkdir()
        (folder / corner / "levels.log").write_text(log(values_of(corner)))


# ------------------------------------------------------------------------------
# Tolerance band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("build, measure", [
    (with_threshold_ratio, threshold_ratio),
    (with_headroom_ratio, headroom_ratio),
], ids=["threshold", "headroom"])
@pytest.mark.parametrize("value, inside", [
    (compare.LOW - STEP, False), (compare.LOW + STEP, True),
    (compare.HIGH - STEP, True), (compare.HIGH + STEP, False),
    (0.5, False), (2.0, False),
])
def test_band(build, measure, value, inside):
    ratio = measure(build(value))
    assert ratio == pytest.approx(value, abs=1e-9)
    assert compare.within(ratio) is inside


def test_typical_figures_pass():
    assert compare.within(threshold_ratio(TYPICAL))
    assert compare.within(headroom_ratio(TYPICAL))


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rows, corner", [
    ([("tt_27", 0, 0, 1.10), ("ss_125", 0, 0, 0.85)], "ss_125"),
    ([("ss_125", 0, 0, 0.85), ("tt_27", 0, 0, 1.10)], "ss_125"),
    ([("tt_27", 0, 0, 1.20), ("ss_125", 0, 0, 0.90)], "tt_27"),
    ([("ss_125", 0, 0, 0.90), ("tt_27", 0, 0, 1.20)], "tt_27"),
])
def test_worst_is_furthest_from_one(rows, corner):
    assert compare.worst(rows)[0] == corner


def test_worst_of_nothing_fails():
    with pytest.raises(compare.CompareError):
        compare.worst([])


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_figures_read_back():
    assert compare.figures(log(TYPICAL), "log") == TYPICAL


@pytest.mark.parametrize("text, message", [
    (log({k: v for k, v in TYPICAL.items() if k != "vt_ml_v"}), "missing"),
    (log(TYPICAL).replace("figure vth_v 0.549", "figure vth_v 0.5x49"),
     "unreadable"),
    (log(TYPICAL).replace("figure knee_v 0.99", "figure knee_v"), "unreadable"),
    (log(TYPICAL).replace("figure knee_v 0.99", "figure knee_v nan"),
     "unreadable"),
    (log(TYPICAL).replace("figure knee_v 0.99", "figure knee_v 1e999"), "inf"),
    (log(TYPICAL) + "figure voh_v 0.87\n", "twice"),
    ("", "missing"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.figures(text, "log")


@pytest.mark.parametrize("name, value", [
    ("vth_v", 0.9),       # above V_OH
    ("vt_ml_v", 0.6),     # above V_TH
])
def test_levels_out_of_order_fail(name, value):
    values = dict(TYPICAL, **{name: value})
    with pytest.raises(compare.CompareError, match="order"):
        compare.threshold(values, 5.0)


def test_gain_ratio_not_above_one_fails():
    with pytest.raises(compare.CompareError, match="Gv"):
        compare.threshold(TYPICAL, 1.0)


@pytest.mark.parametrize("name, value", [("headroom_v", 0.0),
                                          ("vdss_headroom_v", -0.01)])
def test_headroom_not_positive_fails(name, value):
    values = dict(TYPICAL, **{name: value})
    with pytest.raises(compare.CompareError):
        compare.row("tt_27", *compare.headroom(values))


def test_gain_ratio_of_the_schematic():
    assert compare.gain_ratio(netlist.write(), "inc") == pytest.approx(5.0)


@pytest.mark.parametrize("old, new", [
    ("xmd    y     y", "xmx    y     y"),
    ("l=1.32u", "l=1.32q"),
    ("w=1u l=0.88u", "w=1u"),
    ("w=1u l=0.88u", "w=1u l=0.88"),
])
def test_gain_ratio_of_a_broken_netlist_fails(old, new):
    text = netlist.write()
    assert old in text
    with pytest.raises(compare.CompareError):
        compare.gain_ratio(text.replace(old, new, 1), "inc")


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------

def test_run_that_meets_both_bands(tmp_path, capsys):
    write_run(tmp_path)
    assert compare.main(["compare.py", str(tmp_path)]) == 0
    assert "PASS" in capsys.readouterr().out


@pytest.mark.parametrize("values", [with_threshold_ratio(2.0),
                                    with_headroom_ratio(0.5)])
def test_run_with_one_corner_off_by_two_misses(tmp_path, capsys, values):
    write_run(tmp_path, lambda corner: values if corner == "ss_125" else TYPICAL)
    assert compare.main(["compare.py", str(tmp_path)]) == 1
    assert "at ss_125" in capsys.readouterr().out


@pytest.mark.parametrize("target", ["ss_m40/levels.log", "schematic.inc"])
def test_run_with_a_missing_file_fails(tmp_path, target):
    write_run(tmp_path)
    (tmp_path / target).unlink()
    with pytest.raises(SystemExit) as stop:
        compare.main(["compare.py", str(tmp_path)])
    assert "missing" in str(stop.value.code)


def test_run_with_an_empty_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tt_m40" / "levels.log").write_text("Error: no such vector\n")
    with pytest.raises(SystemExit) as stop:
        compare.main(["compare.py", str(tmp_path)])
    assert "missing" in str(stop.value.code)


# ------------------------------------------------------------------------------
# Netlist writer
# ------------------------------------------------------------------------------

def test_netlist_carries_every_device_of_the_cdl():
    text = netlist.write()
    assert ".subckt csl_inv_x1 a y vdd vss vbp vbc" in text
    assert ".subckt csl_bias_ref vdd vss vbp vbc" in text
    assert "xmp    x     vbp   vdd   vdd   sg13_lv_pmos w=8u l=1u ng=2" in text
    for cell in ("csl_inv_x1", "csl_bias_ref"):
        cdl = (netlist.CDL / f"{cell}.cdl").read_text()
        count = sum(1 for line in cdl.splitlines() if line[:1] in ("M", "X"))
        body = text.split(f".subckt {cell}")[1].split(".ends")[0]
        assert sum(1 for line in body.splitlines() if line[:1] == "x") == count


@pytest.mark.parametrize("old, new, message", [
    ("w=8u", "w=8q", "value"),
    ("MD Y Y VSS VSS sg13_lv_nmos", "MD Y Y VSS VSS sg13_hv_nmos", "device"),
    (".SUBCKT csl_inv_x1 A Y VDD VSS VBP VBC", ".SUBCKT csl_inv_x1 A Y VDD VSS VBC VBP",
     "subcircuit"),
    (".ENDS", "", "no complete"),
    ("MP X VBP VDD VDD", "C1 X VBP 1f\nMP X VBP VDD VDD", "unexpected"),
])
def test_changed_cdl_stops_the_writer(tmp_path, old, new, message):
    for cell in ("csl_inv_x1", "csl_bias_ref"):
        text = (netlist.CDL / f"{cell}.cdl").read_text()
        if cell == "csl_inv_x1":
            assert old in text
            text = text.replace(old, new)
        (tmp_path / f"{cell}.cdl").write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.write(tmp_path)


def test_missing_cdl_stops_the_writer(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.write(tmp_path)
