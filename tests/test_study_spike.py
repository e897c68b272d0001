# ------------------------------------------------------------------------------
# tests/test_study_spike.py    hand figures of the spike study
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
from pathlib import Path

import pytest

STUDY = Path(__file__).parent.parent / "study" / "spike"
SPEC = importlib.util.spec_from_file_location("spike_hand", STUDY / "hand.py")
hand = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hand)

FF = 1e-15
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / \
    "libs.tech" / "ngspice" / "models"


# ------------------------------------------------------------------------------
# Junction capacitance
# ------------------------------------------------------------------------------
# At 21 C (trj) the temperature terms drop out:
#   bottom 0.380 um2 x 0.86306 fF/um2 = 0.3279628 fF
#   STI    0.760 um  x 0.031915 fF/um = 0.0242554 fF
#   gate   2.000 um  x 0.027474 fF/um = 0.0549480 fF

def test_zero_bias_at_the_reference_temperature():
    assert hand.junction_capacitance(0.0, 21.0, "tt") == \
        pytest.approx(0.4071662 * FF, rel=1e-6)


def test_half_a_volt_reverse_at_the_reference_temperature():
    # (1 + 0.5 / 0.7686) ** -0.3618 = 1.650533 ** -0.3618 = 0.834187
    # (1 + 0.5 / 1.7036) ** -0.2548 = 1.293496 ** -0.2548 = 0.936531
    # (1 + 0.5 / 1.399)  ** -0.6475 = 1.357398 ** -0.6475 = 0.820488
    expected = (0.3279628 * 0.834187 + 0.0242554 * 0.936531
                + 0.0549480 * 0.820488)
    assert expected == pytest.approx(0.341382, rel=1e-5)
    assert hand.junction_capacitance(0.5, 21.0, "tt") == \
        pytest.approx(expected * FF, rel=1e-5)


def test_slow_corner_scales_every_part():
    assert hand.junction_capacitance(0.5, 21.0, "ss") == \
        pytest.approx(1.08 * 0.341382 * FF, rel=1e-5)


def test_built_in_voltage_of_the_bottom_at_125_c():
    # T/Tr = 398.15 / 294.15 = 1.353561, kT/q = 0.0253477 V and 0.0343096 V
    # bandgap 1.204 - 7.02e-4 T^2 / (1108 + T): 1.160681 V and 1.130114 V
    # f = 1.353561^1.5 exp(0.5 (1.160681 / 0.0253477 - 1.130114 / 0.0343096))
    #   = 972.61
    # V_bi = 0.7686 x 1.353561 - 2 x 0.0343096 x ln 972.61 = 0.568248 V
    assert hand.built_in(hand.JUNCTIONS["bottom"], 125.0) == \
        pytest.approx(0.568248, rel=1e-5)


def test_forward_bias_and_unknown_process_fail():
    with pytest.raises(hand.HandError, match="forward"):
        hand.junction_capacitance(-0.1, 27.0, "tt")
    with pytest.raises(hand.HandError, match="nokit"):
        hand.junction_capacitance(0.3, 27.0, "nokit")


# ------------------------------------------------------------------------------
# Equations (7) and (8)
# ------------------------------------------------------------------------------

def test_equations_seven_and_eight():
    # 0.4 / (9.6 + 0.4) = 0.04, and four times that for a falling output
    assert hand.spike_ratio("rise", 0.4 * FF, 9.6 * FF, 5.0) == \
        pytest.approx(0.04)
    assert hand.spike_ratio("fall", 0.4 * FF, 9.6 * FF, 5.0) == \
        pytest.approx(0.16)


def test_unknown_edge_and_empty_capacitance_fail():
    with pytest.raises(hand.HandError, match="no edge"):
        hand.spike_ratio("up", 0.4 * FF, 9.6 * FF, 5.0)
    with pytest.raises(hand.HandError, match="positive"):
        hand.spike_ratio("rise", 0.0, 9.6 * FF, 5.0)


def test_gain_ratio_of_the_design_values():
    assert hand.gain_ratio() == 5.0


def test_swing_average_is_charge_over_swing():
    # C_EQ of 8, 12 and 6 fF at 0.1, 0.5 and 0.9 V:
    # (0.4 x 10 + 0.4 x 9) / 0.8 = 9.5 fF
    points = [(0.1, 10 * FF, 2 * FF), (0.5, 14 * FF, 2 * FF),
              (0.9, 10 * FF, 4 * FF)]
    assert hand.swing_average(points) == pytest.approx(9.5 * FF)


def test_edge_starts_at_its_own_level():
    points = [(0.1, 10 * FF, 2 * FF), (0.9, 17 * FF, 5 * FF)]
    assert hand.edge_start("fall", points) == (pytest.approx(12 * FF),
                                               pytest.approx(5 * FF))
    assert hand.edge_start("rise", points) == (pytest.approx(8 * FF),
                                               pytest.approx(2 * FF))


@pytest.mark.parametrize("value, inside", [
    (0.69, False), (0.70, True), (1.30, True), (1.31, False)])
def test_band_edges(value, inside):
    assert hand.within(value) == inside


def test_swapped_edge_leaves_the_band():
    fall = hand.spike_ratio("fall", 0.4 * FF, 9.6 * FF, 5.0)
    rise = hand.spike_ratio("rise", 0.4 * FF, 9.6 * FF, 5.0)
    assert not hand.within(hand.ratio(rise, fall))
    assert not hand.within(hand.ratio(2 * fall, fall))


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def ceq_log(points=hand.POINTS, vol=0.0766, voh=0.8699):
    lines = ["level vdd 1.2", f"level voh {voh}", f"level vol {vol}"]
    for edge in hand.EDGES:
        for load in hand.LOADS:
            for k in range(points):
                output = vol + k * (voh - vol) / (hand.POINTS - 1)
                lines.append(f"cap {edge} {load} {output:.6g} 1.2E-14 1.6E-15")
    return "\n".join(lines) + "\n"


def test_ceq_log_is_read():
    levels, caps = hand.read_ceq(ceq_log(), "ceq.log")
    assert levels == {"vdd": 1.2, "voh": 0.8699, "vol": 0.0766}
    assert len(caps["fall", "fo1"]) == hand.POINTS
    assert hand.swing_average(caps["rise", "rated"]) == \
        pytest.approx(10.4 * FF)


def test_ceq_log_with_a_point_missing_fails():
    with pytest.raises(hand.HandError, match="20 points"):
        hand.read_ceq(ceq_log(points=20), "ceq.log")


def test_ceq_log_with_a_garbled_number_fails():
    text = ceq_log().replace("1.2E-14", "1.2E-1x", 1)
    with pytest.raises(hand.HandError, match="unreadable number"):
        hand.read_ceq(text, "ceq.log")


def test_ceq_log_without_v_oh_fails():
    text = ceq_log().replace("level voh 0.8699\n", "")
    with pytest.raises(hand.HandError, match="missing level voh"):
        hand.read_ceq(text, "ceq.log")


def test_supply_share_above_the_total_fails():
    text = ceq_log().replace("1.2E-14 1.6E-15", "1.2E-15 1.6E-15", 1)
    with pytest.raises(hand.HandError, match="out of order"):
        hand.read_ceq(text, "ceq.log")


def test_missing_bench_figure_fails():
    levels, caps = hand.read_ceq(ceq_log(), "ceq.log")
    bench = hand.read_bench("i_max_fall_rated_step = 0.43541  above\n",
                            "post.log")
    with pytest.raises(hand.HandError, match="i_max_fall_fo1_step missing"):
        hand.compare("tt_27", "tt", 27.0, levels, caps, bench, 5.0)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(hand.HandError, match="missing"):
        hand.judge(tmp_path)


# ------------------------------------------------------------------------------
# Constants against the kit
# ------------------------------------------------------------------------------

def card(text, model):
    start = text.index(f".model {model} ")
    end = text.find(".model", start + 1)
    block = text[start:end if end > 0 else None]
    return {name.lower(): float(value) for name, value in re.findall(
        r"(\w+)\s*=\s*'?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", block)}


def test_junction_constants_match_the_model_card():
    values = card((MODELS / "sg13g2_moslv_parm.lib").read_text(),
                  "sg13g2_lv_pmos_psp")
    assert values["swjuncap"] == 3.0
    assert values["trj"] == hand.TRJ
    for part, suffix in (("bottom", "bot"), ("sti", "sti"), ("gate", "gat")):
        junction = hand.JUNCTIONS[part]
        assert values[f"cjor{suffix}"] == junction.cjor
        assert values[f"vbir{suffix}"] == junction.vbir
        assert values[f"p{suffix}"] == junction.grading
        assert values[f"phig{suffix}"] == junction.bandgap


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_corner_scales_match_the_corner_library(process):
    text = (MODELS / "cornerMOSlv.lib").read_text()
    section = text[text.index(f".LIB mos_{process}\n"):
                   text.index(f".ENDL mos_{process}\n")]
    for suffix in ("bot", "sti", "gat"):
        found = re.search(rf"sg13g2_lv_pmos_cjor{suffix}\s*=\s*([0-9.]+)",
                          section)
        assert float(found[1]) == hand.CORNER_SCALE[process]
