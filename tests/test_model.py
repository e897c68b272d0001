# ------------------------------------------------------------------------------
# tests/test_model.py    Table I, equations (1) to (8) and the comparison
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from zolin import model, params
from zolin.model import ModelError
from zolin.stages import Junction, StageSize

CASES = Path(__file__).parent / "cases" / "model"
VALUES = CASES / "values.csv"


# ------------------------------------------------------------------------------
# Table I at V_t 0.3 V, n 1.25, Gv 4, V_OH 0.9 V, so V_OH - V_t = 0.6 V
# ------------------------------------------------------------------------------
# V_OL = 0.6 / 1.25 x (1 - sqrt(0.75))        = 0.48 x 0.1339746 = 0.0643078
# V_IH = 0.6 x sqrt(2.25^2 / 3.5) x 0.5 + 0.3 = 0.6 x 1.2026758 x 0.5 + 0.3
# V_IL = 0.6 x sqrt(1 / 7.25) x 0.5 + 0.3     = 0.6 x 0.3713907 x 0.5 + 0.3
# V_TH = 0.3 + 0.6 / sqrt(5)                  = 0.3 + 0.2683282

def test_table_one_by_hand():
    levels = model.table_one(vt=0.3, n=1.25, gv=4.0, voh=0.9)
    assert levels["vol"] == pytest.approx(0.0643078, abs=1e-7)
    assert levels["vih"] == pytest.approx(0.6608027, abs=1e-7)
    assert levels["vil"] == pytest.approx(0.4114172, abs=1e-7)
    assert levels["vth"] == pytest.approx(0.5683282, abs=1e-7)
    assert levels["nm_h"] == pytest.approx(0.9 - 0.6608027, abs=1e-7)
    assert levels["nm_l"] == pytest.approx(0.4114172 - 0.0643078, abs=1e-7)
    assert levels["swing"] == pytest.approx(0.9 - 0.0643078, abs=1e-7)


def test_overdrive_by_hand():
    # sqrt(2 x 1.25 x 10 uA / 250 uA/V^2) = sqrt(0.1)
    assert model.overdrive(1.25, 10e-6, 250e-6) == pytest.approx(0.3162278,
                                                                  abs=1e-7)


# ------------------------------------------------------------------------------
# Equations at C_L 10 fF, n 1.25, beta_D 250 uA/V^2, I 10 uA, Gv 5
# ------------------------------------------------------------------------------
# A = -2 x 1.25 x 10f / (250u x 0.3162278 x 2)   = -1.581139e-10
# B = atan(1 / (sqrt(6) x 2)) - atan(1 / 2)     = 0.2013579 - 0.4636476
# tau_F = A x B                                 = 4.147167e-11
# C = 10f / 10u x (0.3 - 0.05)                  = 2.5e-10
# D = 1.25 x 10f / (250u x 0.3162278) x ln(1.4082483 / 0.5917517)
#                                               = 1.581139e-10 x 0.8670147
# tau_R = C + D                                 = 3.870854e-10

def test_tau_f_by_hand():
    assert model.tau_f(10e-15, 1.25, 250e-6, 10e-6, 5.0) == \
        pytest.approx(4.147167e-11, rel=1e-6)


def test_tau_r_by_hand():
    assert model.tau_r(10e-15, 1.25, 250e-6, 10e-6, 5.0, vt=0.3,
                       low=0.05) == pytest.approx(3.870854e-10, rel=1e-6)


def test_tau_r_uses_the_integrated_logarithm():
    d = model.tau_r(10e-15, 1.25, 250e-6, 10e-6, 5.0, vt=0.3, low=0.3)
    assert d > 0


def test_spikes_by_hand():
    # C_CS / (C_EQ + C_CS) = 1 / 10, times Gv - 1 = 4 for (7)
    assert model.spike_rise(1e-15, 9e-15, 5.0) == pytest.approx(0.4)
    assert model.spike_fall(1e-15, 9e-15) == pytest.approx(0.1)


def test_c_cs_by_hand():
    # 0.38 um2 x 0.7 fF/um2 + 2.76 um x 0.025 fF/um = 0.266 + 0.069 fF
    drain = Junction(area_um2=0.38, perimeter_um=2.76, edge_perimeter_um=0.76)
    assert model.c_cs(drain, 0.7, 0.025) == pytest.approx(0.335e-15)


# ------------------------------------------------------------------------------
# Domain of Gv
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda gv: model.vol(0.6, 1.25, gv),
    lambda gv: model.tau_f(10e-15, 1.25, 250e-6, 10e-6, gv),
    lambda gv: model.spike_rise(1e-15, 9e-15, gv),
    lambda gv: model.table_one(0.3, 1.25, gv, 0.9),
])
def test_gv_at_one_fails_and_just_above_holds(call):
    with pytest.raises(ModelError):
        call(1.0)
    with pytest.raises(ModelError):
        call(0.5)
    assert math.isfinite(call(1.001) if not isinstance(call(1.001), dict)
                         else call(1.001)["vol"])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.3", True])
def test_garbled_argument_fails(bad):
    with pytest.raises(ModelError):
        model.table_one(bad, 1.25, 4.0, 0.9)


def test_voh_below_vt_fails():
    with pytest.raises(ModelError):
        model.table_one(0.3, 1.25, 4.0, 0.3)


# ------------------------------------------------------------------------------
# Solved curve
# ------------------------------------------------------------------------------

def test_solved_curve_meets_table_one_at_unit_slope_factor():
    # with n = 1 the printed V_IH and V_IL are the square law's own
    beta = 100e-6
    vt, voh, gv = 0.3, 0.9, 4.0
    current = beta * (voh - vt) ** 2 / 2
    solved = model.solved_levels(model.Nmos(vt, 1.0, gv * beta),
                                 model.Nmos(vt, 1.0, beta), current, voh,
                                 points=2400)
    table = model.table_one(vt, 1.0, gv, voh)
    for quantity in model.QUANTITIES:
        assert solved[quantity] == pytest.approx(table[quantity], abs=1e-3)
    assert solved["voh_solved"] == pytest.approx(voh, abs=1e-6)


def test_ekv_meets_the_square_law_in_strong_inversion():
    square = model.Nmos(0.3, 1.2, 100e-6)
    ekv = model.EkvNmos(0.3, 1.2, 100e-6, 27)
    assert ekv.current(1.0, 1.0) == pytest.approx(square.current(1.0, 1.0),
                                                  rel=0.01)
    assert ekv.current(0.25, 0.25) > 0 == square.current(0.25, 0.25)


def test_stage_with_no_gain_fails():
    device = model.Nmos(0.3, 1.2, 1e-6)
    with pytest.raises(ModelError):
        model.solved_levels(device, model.Nmos(0.3, 1.2, 100e-6), 10e-6,
                            0.9, points=200)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_case_values_read():
    table = model.read_values(VALUES)
    assert table[("ss", 125)]["current"] == pytest.approx(14.5e-6)
    assert table[("tt", 27)]["vth"] == pytest.approx(0.51)


@pytest.mark.parametrize("old, new", [
    ("x1_vih,ss temp=125,0.6,", "x1_vih,ss temp=125,0.6x,"),
    ("x1_vih,ss temp=125,0.6,", "x1_vih,ss temp=125,nan,"),
    ("x1_vih,ss temp=125,0.6,V,layout", "x1_vih,ss temp=125,0.6,V"),
    ("x1_vih,ss temp=125,", "x1_vih,ss at 125,"),
    ("x1_vih,ss temp=125,0.6,V,layout\n", ""),
    ("samples\",0.22,V,layout\nx1_vth,tt temp=27,0.51,",
     "samples\",0.22,V,layout\nx1_vth,tt temp=27,0.52,"),
    ("row,where", "name,where"),
])
def test_garbled_values_fail(tmp_path, old, new):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError):
        model.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ModelError):
        model.read_values(tmp_path / "values.csv")


def _errors(values):
    """Errors of one variant and quantity at the six points, in order."""
    return {("table", corner, temp, "vih"): (0.0, value)
            for (corner, temp), value in zip(model.POINTS, values)}


@pytest.mark.parametrize("values, expected", [
    ([0.030, 0.001, 0.0, 0.0, 0.0, -0.002], ("tt", -40, 0.030)),
    ([-0.002, 0.001, 0.0, 0.0, 0.0, 0.030], ("ss", 125, 0.030)),
    ([0.010, 0.0, 0.0, -0.020, 0.0, 0.0], ("ss", -40, -0.020)),
    ([-0.020, 0.0, 0.0, 0.010, 0.0, 0.0], ("tt", -40, -0.020)),
])
def test_worst_error_in_both_orders(values, expected):
    corner, temp, error = model.worst(_errors(values), "table", "vih")
    assert (corner, temp) == expected[:2]
    assert error == pytest.approx(expected[2])


def test_tolerance_just_past_is_a_miss():
    errors = {}
    for quantity in model.QUANTITIES:
        errors.update({("table", c, t, quantity): (0.0, 0.0)
                       for c, t in model.POINTS})
    tolerance = model.TOLERANCE["nm_h"]
    errors[("table", "ss", -40, "nm_h")] = (0.0, tolerance - 1e-4)
    assert model.misses(errors) == []
    errors[("table", "ss", -40, "nm_h")] = (0.0, -(tolerance + 1e-4))
    assert model.misses(errors) == ["nm_h"]


def test_report_of_the_case_names_every_variant():
    bench = model.read_values(VALUES)
    errors = model.compare(bench, params.load(), StageSize())
    text = model.report(bench, errors)
    for title in ("Table I", "one V_t", "own V_t", "triode", "EKV"):
        assert title in text
