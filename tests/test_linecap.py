# ------------------------------------------------------------------------------
# tests/test_linecap.py    bias line capacitance, bench step and cell sum
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from zolin import linecap
from zolin.linecap import LineCapError

ROOT = Path(__file__).resolve().parent.parent
RUN_DECK = """\
* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.include cells.spice
.param slices = 400
xbias dbias 0 vbp vbc csl_bias_ref
.control
op
.endc
.end
"""


# -- step and sum --------------------------------------------------------------
def test_step_capacitance_is_charge_over_move():
    assert linecap.step_capacitance(0.14e-12, 3.5e-3) == pytest.approx(40e-12)


@pytest.mark.parametrize("moved", (0.0, -3.5e-3, math.nan, math.inf))
def test_a_move_against_the_charge_or_none_fails(moved):
    with pytest.raises(LineCapError):
        linecap.step_capacitance(0.14e-12, moved)


def test_hand_sum_counts_every_cell():
    assert linecap.hand_sum({"a": 2.0, "b": 3.0}, {"a": 400, "b": 80}) == 1040.0


@pytest.mark.parametrize("per_cell", ({"a": 2.0}, {"a": 2.0, "b": 3.0, "c": 1.0}))
def test_hand_sum_with_other_cells_fails(per_cell):
    with pytest.raises(LineCapError):
        linecap.hand_sum(per_cell, {"a": 400, "b": 80})


@pytest.mark.parametrize("bench, hand, ok", ((1.199, 1.0, True), (1.201, 1.0, False),
                                             (0.801, 1.0, True), (0.799, 1.0, False)))
def test_within_twenty_percent_both_sides(bench, hand, ok):
    assert linecap.within(bench, hand) is ok


@pytest.mark.parametrize("bench, hand", ((0.0, 1.0), (1.0, 0.0), (-1.0, -1.0)))
def test_capacitances_that_are_not_positive_fail(bench, hand):
    with pytest.raises(LineCapError):
        linecap.within(bench, hand)


def test_counts_are_the_benchs():
    count = linecap.counts()
    assert (count["csl_inv_x1"], count["csl_tap"], count["csl_fill_8"]) == (400, 80, 167)
    assert count["csl_fill_1"] == count["csl_fill_2"] == count["csl_fill_4"] == 1
    assert set(count) == set(linecap.CELLS)


# -- logs ----------------------------------------------------------------------
def test_figures_are_read():
    log = "noise\nfigure vbp_v 0.641462\nfigure step_vbp 3.3e-03\n"
    assert linecap.figures(log, ("vbp_v", "step_vbp")) == {"vbp_v": 0.641462,
                                                         "step_vbp": 3.3e-3}


@pytest.mark.parametrize("log", ("figure vbp_v 0.64\n",
                                 "figure vbp_v 0.64\nfigure step_vbp \n",
                                 "figure vbp_v 0.64\nfigure step_vbp 3.3e-3x\n",
                                 "figure vbp_v 0.64\nfigure vbp_v 0.64\nfigure step_vbp 1\n",
                                 ""))
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(LineCapError):
        linecap.figures(log, ("vbp_v", "step_vbp"))


# -- decks ---------------------------------------------------------------------
def test_line_deck_keeps_the_netlist_and_replaces_the_runs():
    deck = linecap.line_deck(RUN_DECK)
    assert "xbias dbias 0 vbp vbc csl_bias_ref" in deck
    assert deck.count(".control") == 1 and "gdrivec 0 vbc" in deck
    assert "\nop\n.endc" not in deck


@pytest.mark.parametrize("deck", (RUN_DECK.replace(".control\nop\n.endc\n", ""),
                                  RUN_DECK + ".control\n.endc\n"))
def test_bench_deck_without_one_control_block_fails(deck):
    with pytest.raises(LineCapError):
        linecap.line_deck(deck)


def test_cells_deck_drives_one_line_per_instance():
    deck = linecap.cells_deck(RUN_DECK, 0.64, 0.29)
    assert "xbias" not in deck and ".param slices" not in deck
    assert "xvbp_csl_inv_x1 0 y_vbp_csl_inv_x1 vdd 0 n_vbp_csl_inv_x1 vbc csl_inv_x1" in deck
    assert "xvbc_csl_tap vdd 0 vbp n_vbc_csl_tap csl_tap" in deck
    assert deck.count(" ac 1") == 2 * len(linecap.CELLS)


def test_cells_deck_without_the_cells_fails():
    with pytest.raises(LineCapError):
        linecap.cells_deck(RUN_DECK.replace(".include cells.spice\n", ""), 0.64, 0.29)


# -- the documented comparison -------------------------------------------------
def test_documented_lines_are_within_twenty_percent():
    text = (ROOT / "doc" / "bias.rst").read_text()
    rows = re.findall(r"^(tt|ss) +(-?\d+) °C +(VBP|VBC) +([\d.]+) +([\d.]+) +([\d.]+)\s*$",
                      text, re.M)
    assert len(rows) == 12
    for corner, temp, line, bench, hand, ratio in rows:
        assert float(ratio) == pytest.approx(float(bench) / float(hand), abs=0.002)
        assert abs(float(ratio) - 1) <= linecap.TOLERANCE
