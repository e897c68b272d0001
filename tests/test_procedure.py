# ------------------------------------------------------------------------------
# tests/test_procedure.py    design procedure of the x1 stage
# ------------------------------------------------------------------------------

from dataclasses import replace

import pytest

from zolin import design, params, procedure
from zolin.procedure import Limits, Point, ProcedureError

LIMITS = Limits(vdd={"tt": 1.2, "ss": 1.08}, nm=0.10, swing=0.50, voh=0.20,
                current=(5e-6, 20e-6))
RULES = {"current_guard": 0.10, "nm_guard_mismatch": 0.040,
         "nm_guard_model": 0.025}
GOOD = Point("ss", -40, vdd=1.08, voh=0.78, current=9e-6, nm_h=0.20,
             nm_l=0.30, swing=0.74, table_nm_h=0.22, table_nm_l=0.28,
             vsat_p=0.13, vsat_c=0.10)


# ------------------------------------------------------------------------------
# Rules, each just inside and just past its bound
# ------------------------------------------------------------------------------

def test_good_point_passes():
    assert procedure.failures([GOOD], LIMITS, RULES) == []


@pytest.mark.parametrize("change, holds", [
    (dict(current=20e-6 / 1.1 - 1e-9), True),
    (dict(current=20e-6 / 1.1 + 1e-9), False),
    (dict(current=5.5e-6 + 1e-9), True),
    (dict(current=5.5e-6 - 1e-9), False),
    (dict(nm_h=0.165 + 1e-6), True),
    (dict(nm_h=0.165 - 1e-6), False),
    (dict(nm_l=0.165 - 1e-6), False),
    (dict(swing=0.54 - 1e-6), False),
    (dict(voh=1.08 - 0.20 - 1e-6, vsat_p=0.1, vsat_c=0.05), True),
    (dict(voh=1.08 - 0.20 + 1e-6, vsat_p=0.1, vsat_c=0.05), False),
    (dict(vsat_c=0.17 - 1e-6), True),
    (dict(vsat_c=0.17 + 1e-6), False),
])
def test_rule_edges(change, holds):
    found = procedure.failures([replace(GOOD, **change)], LIMITS, RULES)
    assert (found == []) == holds, found


@pytest.mark.parametrize("candidate, best, wins", [
    ((0.72, 5.0, 17e-6), (0.68, 5.0, 14e-6), True),
    ((0.68, 5.0, 14e-6), (0.72, 5.0, 17e-6), False),
    ((0.72, 4.5, 17e-6), (0.72, 5.0, 17e-6), True),
    ((0.72, 5.0, 17e-6), (0.72, 4.5, 17e-6), False),
    ((0.72, 5.0, 17e-6), None, True),
])
def test_higher_current_then_smaller_gv_wins_in_both_orders(candidate, best,
                                                            wins):
    assert procedure.better(candidate, best) == wins


def test_divider_links_that_hold_both_taps():
    # V_REF after 7 or 8 of 25 strips keeps both taps in the second stack,
    # after 17 or 18 in the fourth
    assert procedure.candidates(25) == [0.72, 0.68, 0.32, 0.28]


# ------------------------------------------------------------------------------
# The committed values
# ------------------------------------------------------------------------------

def test_committed_design_values_are_the_procedures(tmp_path):
    out = tmp_path / "design_values.toml"
    assert procedure.main(["--out", str(out)]) == 0
    assert out.read_text() == design.TABLE.read_text()


def test_width_of_source_by_hand():
    # 2 x 10 uA / (1.2 x 100 uA/V^2 x (0.30 - 0.10 V)^2) = 4.1667 squares
    point = replace(GOOD, current=10e-6, vdd=1.08, voh=0.78, vsat_c=0.10)
    size = procedure.StageSize(lp=1.0)
    parameters = {("ss", -40, "MP"): {"n": 1.2, "kp_ua": 100.0}}
    assert procedure.width_of_source([point], size, parameters) == \
        pytest.approx(4.16667, abs=1e-5)


def test_no_candidate_fails():
    inputs = procedure.read_inputs()
    inputs["procedure"]["nm_guard_model"] = 0.5
    with pytest.raises(ProcedureError, match="no k"):
        procedure.run(inputs, params.load(), procedure.read_limits())


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("[procedure]", "[procedures]"),
    ("current_guard     = 0.10", "current_guard     = -0.10"),
    ("current_guard     = 0.10", 'current_guard     = "0.10"'),
    ("wc = 2.0", "wc = 2.0.0"),
])
def test_garbled_inputs_fail(tmp_path, old, new):
    text = procedure.INPUTS.read_text()
    assert old in text
    path = tmp_path / "inputs.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ProcedureError):
        procedure.read_inputs(path)


@pytest.mark.parametrize("old, new", [
    ('name   = "nm_h"', 'name   = "nm_high"'),
    ("vdd     = 1.08", 'vdd     = "low"'),
    ("kind", "kind kind"),
])
def test_garbled_limits_fail(tmp_path, old, new):
    text = procedure.LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ProcedureError):
        procedure.read_limits(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ProcedureError):
        procedure.read_inputs(tmp_path / "inputs.toml")
