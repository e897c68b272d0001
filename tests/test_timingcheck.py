# ------------------------------------------------------------------------------
# tests/test_timingcheck.py    leakage against the static bench's currents
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zolin import liberty, timingcheck
from zolin.timingcheck import CheckError

ROOT = Path(__file__).resolve().parent.parent
SMALL = liberty.read(ROOT / "tests" / "cases" / "liberty" / "small.lib")
PRINTED = ("static tt temp=27: inv_low_ua=14.512, inv_high_ua=14.79, inv_pct=1.9\n"
           "static ss temp=125: inv_low_ua=6.729, inv_high_ua=6.8489, inv_pct=1.8\n"
           "row static_inv, met: 2 % (at most 5) at tt temp=27\n")


def currents(low, high):
    return {("tt", 27.0): {"inv_low_ua": low, "inv_high_ua": high}}


# -- bench lines ---------------------------------------------------------------
def test_bench_lines_are_read():
    found = timingcheck.static_currents(PRINTED)
    assert found[("tt", 27.0)]["inv_high_ua"] == 14.79
    assert found[("ss", 125.0)]["inv_low_ua"] == 6.729


@pytest.mark.parametrize("text", ("", "row static_inv, met\n",
                                  "static tt temp=27: inv_low_ua=14.5x\n",
                                  "static tt temp=27: inv_low_ua=1\nstatic tt temp=27: inv_low_ua=1\n"))
def test_missing_or_garbled_bench_lines_fail(text):
    with pytest.raises(CheckError):
        timingcheck.static_currents(text)


# -- comparison ----------------------------------------------------------------
# The small library gives 17414 nW with A low and 17748 nW with A high.
def test_states_are_matched_by_name():
    rows = timingcheck.leakage_rows(SMALL, currents(17414 / 1.2 / 1e3, 17748 / 1.2 / 1e3))
    assert [(row[2], row[5]) for row in rows] == [("!A", True), ("A", True)]


def test_swapped_states_fail():
    rows = timingcheck.leakage_rows(SMALL, currents(17748 / 1.2 / 1e3 * 1.06, 17414 / 1.2 / 1e3))
    assert not all(row[5] for row in rows)


@pytest.mark.parametrize("share, ok", ((1.049, True), (1.051, False), (0.951, True),
                                       (0.949, False)))
def test_just_inside_and_outside_the_tolerance(share, ok):
    expected_low = 17414 / 1.2 / 1e3
    rows = timingcheck.leakage_rows(SMALL, currents(expected_low / share, 17748 / 1.2 / 1e3))
    assert rows[0][5] is ok and rows[1][5]


def test_missing_corner_or_figure_fails():
    with pytest.raises(CheckError):
        timingcheck.leakage_rows(SMALL, {("ss", 125.0): {"inv_low_ua": 1, "inv_high_ua": 1}})
    with pytest.raises(CheckError):
        timingcheck.leakage_rows(SMALL, {("tt", 27.0): {"inv_low_ua": 14.5}})


def test_factor_of_two_fails():
    rows = timingcheck.leakage_rows(SMALL, currents(2 * 17414 / 1.2 / 1e3, 17748 / 1.2 / 1e3))
    assert not rows[0][5]
