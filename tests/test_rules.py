# ------------------------------------------------------------------------------
# tests/test_rules.py    rule table against the kit's rule values
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zolin import rules
from zolin.rules import EXACT, MAXIMUM, MINIMUM, Rule, RuleError

CASES = Path(__file__).parent / "cases"
STEP = 0.005


def table(kind, value):
    return {"X.a": Rule("X.a", value, kind, "X_a", "test rule")}


# -- kit file ------------------------------------------------------------------
def test_table_agrees_with_kit():
    assert rules.check_against_kit() == len(rules.RULES)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rules.kit_rule_path()


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        rules.check_against_kit(tmp_path / "absent.json")


def test_truncated_rule_file_fails():
    with pytest.raises(RuleError, match="not valid JSON"):
        rules.check_against_kit(CASES / "rules_truncated.json")


def test_rule_file_without_table_fails():
    with pytest.raises(RuleError, match="no 'drc_rules' table"):
        rules.check_against_kit(CASES / "rules_no_table.json")


def test_deck_values_are_read():
    values = rules.read_deck_values(CASES / "deck_two_rules.drc")
    assert values == {"deck:M2.c1": 0.05, "deck:M3.c1": 0.06}


def test_deck_value_above_table_minimum_fails():
    kit = rules.read_deck_values(CASES / "deck_two_rules.drc")
    row = {"M3.c1": Rule("M3.c1", 0.05, MINIMUM, "deck:M3.c1", "test rule")}
    faults = rules.compare(row, kit)
    assert len(faults) == 1 and "below" in faults[0]


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RuleError, match="deck not found"):
        rules.read_deck_values(tmp_path / "absent.drc")


def test_deck_without_values_fails():
    with pytest.raises(RuleError, match="states no rule values"):
        rules.read_deck_values(CASES / "rules_no_table.json")


# -- limits --------------------------------------------------------------------
def test_minimum_at_kit_value_passes():
    assert rules.compare(table(MINIMUM, 0.20), {"X_a": 0.20}) == []


def test_minimum_just_below_kit_fails():
    faults = rules.compare(table(MINIMUM, 0.20 - STEP), {"X_a": 0.20})
    assert len(faults) == 1 and "below" in faults[0]


def test_maximum_at_kit_value_passes():
    assert rules.compare(table(MAXIMUM, 20.0), {"X_a": 20.0}) == []


def test_maximum_just_above_kit_fails():
    faults = rules.compare(table(MAXIMUM, 20.0 + STEP), {"X_a": 20.0})
    assert len(faults) == 1 and "above" in faults[0]


@pytest.mark.parametrize("value", [0.16 - STEP, 0.16 + STEP])
def test_exact_off_by_one_step_fails(value):
    faults = rules.compare(table(EXACT, value), {"X_a": 0.16})
    assert len(faults) == 1 and "differs" in faults[0]


def test_exact_at_kit_value_passes():
    assert rules.compare(table(EXACT, 0.16), {"X_a": 0.16}) == []


def test_missing_kit_name_fails():
    faults = rules.compare(table(MINIMUM, 0.2), {"X_b": 0.2})
    assert faults == ["X.a: kit has no rule 'X_a'"]


def test_non_numeric_kit_value_fails():
    faults = rules.compare(table(MINIMUM, 0.2), {"X_a": "0.2"})
    assert len(faults) == 1 and "not a number" in faults[0]


def test_unknown_kind_fails():
    faults = rules.compare(table("nearest", 0.2), {"X_a": 0.2})
    assert len(faults) == 1 and "unknown kind" in faults[0]


def test_every_rule_has_a_known_kind():
    assert {rule.kind for rule in rules.RULES.values()} <= set(rules.KINDS)
