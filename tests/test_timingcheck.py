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


# -- chain ---------------------------------------------------------------------
def chain_nodes(rise_delay, fall_delay):
    """Stage 2 rising in the first window and falling in the second, each
    over 1 ns between V_OL and V_OH, and stage 3 following inverted."""
    from zolin import characterise
    levels = characterise.Levels(0.08, 0.864, 0.06, 0.87, 0.5)
    window, lead = 10e-9, characterise.LEAD
    time = [index * 2e-12 for index in range(int((lead + 2 * window) / 2e-12) + 1)]

    def edge(moment, start, low, high):
        return low + min(max((moment - start) / 1e-9, 0.0), 1.0) * (high - low)

    second = [edge(t, lead, levels.vol, levels.voh) if t < lead + window
              else edge(t, lead + window, levels.voh, levels.vol) for t in time]
    # stage 3 reaches V_TH the given delay after stage 2 does
    share = (levels.vth - levels.vol) / levels.swing
    third = [edge(t, lead + share * 1e-9 + fall_delay - (1 - share) * 1e-9,
                  levels.voh, levels.vol) if t < lead + window
             else edge(t, lead + window + (1 - share) * 1e-9 + rise_delay - share * 1e-9,
                       levels.vol, levels.voh) for t in time]
    return levels, window, time, [second, second, second, third]


def test_chain_rows_read_both_edges_against_the_table():
    from zolin import characterise
    library = liberty.read(ROOT / "lib" / "zolin_tt.lib")
    levels, window, time, nodes = chain_nodes(1.0e-9, 0.5e-9)
    threshold = characterise.thresholds("csl", levels, 1.2)
    rows = timingcheck.chain_rows(library, time, nodes, threshold, window, levels.swing)
    found = {row[0]: row for row in rows}
    assert found["rise"][4] == pytest.approx(1.0, abs=0.01)
    assert found["fall"][4] == pytest.approx(0.5, abs=0.01)
    assert found["rise"][1] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("share, ok", ((1.24, True), (1.26, False), (0.76, True),
                                       (0.74, False)))
def test_chain_tolerance_just_inside_and_outside(share, ok):
    from zolin import characterise
    library = liberty.read(ROOT / "lib" / "zolin_tt.lib")
    levels, window, time, nodes = chain_nodes(1.0e-9, 0.5e-9)
    threshold = characterise.thresholds("csl", levels, 1.2)
    table = {row[0]: row[3] for row in
             timingcheck.chain_rows(library, time, nodes, threshold, window, levels.swing)}
    levels, window, time, nodes = chain_nodes(1e-9 * table["rise"] / share,
                                              1e-9 * table["fall"])
    rows = {row[0]: row for row in
            timingcheck.chain_rows(library, time, nodes, threshold, window, levels.swing)}
    assert rows["rise"][5] is ok and rows["fall"][5]


# -- listed misses -------------------------------------------------------------
ROWS = [("rise", 1.1, 0.036, 1.43, 0.96, False), ("fall", 1.9, 0.036, 0.86, 1.05, True)]


def test_listed_miss_does_not_fail():
    out = timingcheck.verdicts("tt", ROWS, {"timing:chain:tt:rise"})
    assert [failed for _, failed in out] == [False, False]
    assert "listed" in out[0][0]


def test_unlisted_miss_fails():
    out = timingcheck.verdicts("tt", ROWS, {"timing:chain:ss:rise"})
    assert [failed for _, failed in out] == [True, False]


def test_listed_row_that_passes_fails():
    out = timingcheck.verdicts("tt", ROWS, {"timing:chain:tt:rise", "timing:chain:tt:fall"})
    assert out[1][1] and "remove the row" in out[1][0]


def test_pending_file_is_read(tmp_path):
    (tmp_path / "pending").write_text("# rows\nzolin:arcs  x\ntiming:chain:tt:rise  reason\n")
    assert timingcheck.listed(tmp_path / "pending") == {"timing:chain:tt:rise"}
    with pytest.raises(CheckError):
        timingcheck.listed(tmp_path / "none")
