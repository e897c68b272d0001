# ------------------------------------------------------------------------------
# tests/test_study_mismatch.py    candidate trial: netlist rewrite, statistics
# ------------------------------------------------------------------------------

import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "study" / "mismatch"))

import trial  # noqa: E402
from trial import Candidate, Run, TrialError  # noqa: E402

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "mismatch_cells.spice").read_text()
LIMITS = {"nm_h": 0.10, "headroom": 0.05}

ONE = Candidate("one", ((0.5, 0.5),), (0.5, 2.5))
TWO = Candidate("two", ((0.5, 0.7), (0.5, 0.7)), (0.5, 1.75))


# ------------------------------------------------------------------------------
# Candidates and netlist rewrite
# ------------------------------------------------------------------------------

def test_gain_ratio_of_each_candidate():
    assert ONE.gv == pytest.approx(5.0)
    assert TWO.gv == pytest.approx(5.0)
    assert Candidate("x", ((0.5, 0.63),) * 2, (0.5, 1.89)).gv == \
        pytest.approx(6.0)


def test_one_finger_row_takes_the_extracted_shares():
    # the extraction of the drawn x1 gave M_L as=0.17p ps=1.68u (its end
    # strip) and ad=95f pd=0.88u (half of the Y strip shared with M_D)
    ml, md = trial.devices(ONE, "XM", "Y", "A")
    assert "XML0 Y A VSS VSS" in ml
    assert "ad=0.095p pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.5u" in ml
    assert "XMD Y Y VSS VSS" in md
    assert "ad=0.095p pd=0.88u as=0.17p ps=1.68u w=0.5u l=2.5u" in md


def test_two_finger_row_alternates_its_strips():
    # S | L0 | Y | L1 | S | D | Y: M_D ends on the Y end strip
    l0, l1, md = trial.devices(TWO, "XR", "ro", "VSS")
    assert l0.startswith("XRL0 ro VSS VSS VSS")
    assert "as=0.17p ps=1.68u" in l0 and "ad=0.095p" in l0
    assert "ad=0.095p pd=0.88u as=0.095p ps=0.88u" in l1
    assert md.startswith("XRD ro ro VSS VSS")
    assert "ad=0.17p pd=1.68u as=0.095p" in md


def test_rewrite_replaces_both_cells_in_place():
    text = trial.rewrite(CELLS, TWO)
    stage = text[text.index(".subckt csl_inv_x1"):text.index(".ends csl_inv_x1")]
    lines = stage.splitlines()
    assert [line.split()[0] for line in lines[1:6]] == [
        "X0", "XML0", "XML1", "X2", "XMD"]
    assert "w=0.5u l=0.5u" not in stage
    bias = text[text.index(".subckt csl_bias_ref"):]
    assert "XRL0 ro VSS VSS VSS" in bias and "XRL1" in bias
    assert "XRD ro ro VSS VSS" in bias
    assert "X9 ro ro VSS VSS" not in bias


def test_rewrite_of_two_fingers_back_to_one():
    twice = trial.rewrite(trial.rewrite(CELLS, TWO), ONE)
    assert twice.count("XML0") == 1 and "XML1" not in twice


@pytest.mark.parametrize("old, new, message", [
    ("X4 Y A VSS VSS", "X4 Y B VSS VSS", "0 M_L"),
    ("X3 VSS Y Y VSS", "X3 VSS Y Z VSS", "0 M_D"),
    (".subckt csl_bias_ref", ".subckt csl_bias_other", "no subcircuit"),
    (".ends csl_inv_x1", ".ends", "no subcircuit"),
])
def test_garbled_cells_fail(old, new, message):
    assert old in CELLS
    with pytest.raises(TrialError, match=message):
        trial.rewrite(CELLS.replace(old, new, 1), TWO)


def test_seed_line_is_replaced():
    deck = "* run\n.option seed=1 \n.temp 27\n"
    assert ".option seed=17 " in trial.seeded(deck, 17)


@pytest.mark.parametrize("deck", ["* run\n.temp 27\n",
                                  ".option seed=1\n.option seed=2\n"])
def test_deck_without_one_seed_line_fails(deck):
    with pytest.raises(TrialError, match="seed"):
        trial.seeded(deck, 3)


def test_own_deck_keeps_the_header_and_drops_its_includes(tmp_path):
    deck = tmp_path / "own.sp"
    deck.write_text("title\n.include corner.inc\n.include cells.spice\nv1 a 0 1\n")
    text = trial.own_deck("* run\n.temp 27\n.include cells.spice\nrest\n",
                          deck, vsupply=True)
    assert text.splitlines()[:4] == ["* run", ".temp 27", ".include cells.spice",
                                     ".param vsupply = {vdd}"]
    assert "v1 a 0 1" in text and "corner.inc" not in text and "rest" not in text


def test_own_deck_without_the_cells_include_fails(tmp_path):
    deck = tmp_path / "own.sp"
    deck.write_text("title\n")
    with pytest.raises(TrialError, match="cells.spice"):
        trial.own_deck("* run\n.temp 27\n", deck)


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

def test_figures_of_a_run():
    found = trial.figures("nm_h = 0.123\nnoise\nheadroom = 5e-2  note\n")
    assert found == {"nm_h": 0.123, "headroom": 0.05}


@pytest.mark.parametrize("text", ["", "nm_h = abc\n", "nm_h: 0.1\n"])
def test_run_without_a_figure_fails(text):
    with pytest.raises(TrialError, match="no figure"):
        trial.figures(text)


@pytest.mark.parametrize("text", ["Error: unknown subckt\nnm_h = 0.1\n",
                                  "meas vth failed!\nnm_h = 0.1\n",
                                  "vth: no such vector\nnm_h = 0.1\n"])
def test_ngspice_errors_are_found(text):
    assert trial.FAILED.search(text)


def test_limits_come_from_the_locked_file():
    rows = trial.mismatch_rows()
    assert rows["nm_h"] == pytest.approx(0.10)
    assert rows["vdd_minus_voh"] == pytest.approx(0.20)
    assert set(rows) == {"vdd_minus_voh", "swing", "nm_h", "nm_l", "headroom"}


@pytest.mark.parametrize("text", [
    "",
    "[[spec]]\nname = 'x'\nfigure = 'levels.nm_h'\nmin = 0.1\nsamples = 30\n",
    "[[spec]]\nname = 'x'\nfigure = 'spike.nm_h'\nmin = 0.1\nsamples = 30\n"
    "statistic = '3sigma'\n",
    "[[spec]]\nname = 'x'\nfigure = 'levels.nm_h'\nmax = 0.1\nsamples = 30\n"
    "statistic = '3sigma'\n",
    "[[spec]]\nname = 'x'\nfigure = 'levels.nm_h'\nmin = 0.1\nsamples = 29\n"
    "statistic = '3sigma'\n",
    "[[spec]\n",
])
def test_unusable_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(TrialError):
        trial.mismatch_rows(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(TrialError):
        trial.mismatch_rows(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def samples(mean, spread):
    """30 values with the given mean, alternately above and below it."""
    return [mean + (spread if index % 2 else -spread) for index in range(30)]


def test_bound_is_mean_less_sample_sigmas():
    values = samples(0.12, 0.005)
    sigma = statistics.stdev(values)
    assert trial.bound(values, 3.9) == pytest.approx(0.12 - 3.9 * sigma)
    # the sample sigma of 30 values, not the population's
    assert sigma == pytest.approx(0.005 * (30 / 29) ** 0.5)


@pytest.mark.parametrize("values", [
    samples(0.1, 0.01)[:29],
    samples(0.1, 0.01) + [0.1],
    samples(0.1, 0.01)[:29] + [float("nan")],
    samples(0.1, 0.01)[:29] + [float("inf")],
])
def test_bound_needs_every_sample_finite(values):
    with pytest.raises(TrialError):
        trial.bound(values, 3.0)


@pytest.mark.parametrize("three, nine, verdict", [
    (0.1201, 0.1001, "met"),
    (0.1201, 0.0999, "3sigma only"),
    (0.0999, 0.0800, "missed"),
])
def test_verdict_just_either_side_of_the_limit(three, nine, verdict):
    assert trial.verdict(three, nine, 0.10) == verdict


def runs_with(points):
    """Runs of the levels bench: nominal values and per-point samples."""
    runs = {}
    nominal = {"tt_temp_27": 0.2, "ss_temp_-40": 0.11, "ss_temp_27": 0.15,
               "ss_temp_125": 0.14, "tt_temp_-40": 0.19, "tt_temp_125": 0.18}
    for point, value in nominal.items():
        runs[("levels", point, 0)] = Run(Path(point), "", "",
                                         result={"nm_h": value,
                                                 "headroom": value / 2})
    for point, (mean, spread) in points.items():
        for seed, value in enumerate(samples(mean, spread), start=1):
            runs[("levels", point, seed)] = Run(
                Path(point), "", "", result={"nm_h": value,
                                             "headroom": value / 2})
    return runs


@pytest.mark.parametrize("first, second", [
    ("ss_temp_-40", "tt_temp_125"),
    ("tt_temp_125", "ss_temp_-40"),
])
def test_summary_picks_the_least_bound_in_either_order(first, second):
    runs = runs_with({first: (0.13, 0.004), second: (0.15, 0.004),
                      "ss_temp_125": (0.16, 0.002),
                      "tt_temp_-40": (0.17, 0.002)})
    rows = trial.summary(runs, LIMITS)
    limit, worst, bounds = rows["nm_h"]
    assert worst == (0.11, "ss_temp_-40")
    assert bounds[3.0][1] == first
    assert bounds[3.9][0] < bounds[3.0][0]


def test_summary_with_a_missing_sample_fails():
    runs = runs_with({"ss_temp_-40": (0.13, 0.004)})
    del runs[("levels", "ss_temp_-40", 30)]
    with pytest.raises(TrialError, match="29 samples"):
        trial.summary(runs, LIMITS)


def test_summary_with_a_missing_nominal_point_fails():
    runs = runs_with({"ss_temp_-40": (0.13, 0.004)})
    del runs[("levels", "tt_temp_27", 0)]
    with pytest.raises(TrialError, match="5 nominal"):
        trial.summary(runs, LIMITS)


def test_summary_with_a_missing_figure_fails():
    runs = runs_with({"ss_temp_-40": (0.13, 0.004)})
    del runs[("levels", "ss_temp_-40", 7)].result["nm_h"]
    with pytest.raises(KeyError):
        trial.summary(runs, LIMITS)


# ------------------------------------------------------------------------------
# Bounds from signoff's values.csv
# ------------------------------------------------------------------------------

HEADER = "row,where,value,unit,netlist\n"
WHERE = '"ss temp=-40, 3sigma of 30 samples"'
ROWS = {"vdd_minus_voh": 0.20, "nm_h": 0.10}


def values(*lines):
    return HEADER + "".join(line + "\n" for line in lines)


@pytest.mark.parametrize("first, second", [(0.13, 0.19), (0.19, 0.13)])
def test_bounds_from_the_pair_about_the_mean_in_either_order(first, second):
    text = values(f"nm_h_3sigma,{WHERE},{first},V,layout",
                  f"nm_h_3sigma,{WHERE},{second},V,layout",
                  "nm_h,ss temp=-40,0.17,V,layout")
    (key, (mean, sigma, three, nine)), = trial.signoff_bounds(text, ROWS).items()
    assert key[0] == "nm_h"
    assert mean == pytest.approx(0.16)
    assert sigma == pytest.approx(0.01)
    assert three == pytest.approx(0.13)
    assert nine == pytest.approx(0.121)


def test_voh_row_maps_to_its_figure():
    text = values(f"voh_3sigma,{WHERE},0.26,V,layout",
                  f"voh_3sigma,{WHERE},0.32,V,layout")
    (key, _), = trial.signoff_bounds(text, ROWS).items()
    assert key[0] == "vdd_minus_voh"


@pytest.mark.parametrize("text, message", [
    (values(f"nm_h_3sigma,{WHERE},0.13,V,layout"), "1 values"),
    (values(f"nm_h_3sigma,{WHERE},0.13,V,layout",
            f"nm_h_3sigma,{WHERE},0.15,V,layout",
            f"nm_h_3sigma,{WHERE},0.19,V,layout"), "3 values"),
    (values(f"nm_h_3sigma,{WHERE},0.13,V,layout",
            f"nm_h_3sigma,{WHERE},abc,V,layout"), "not a number"),
    (values(f"nm_h_3sigma,{WHERE},nan,V,layout",
            f"nm_h_3sigma,{WHERE},0.19,V,layout"), "not finite"),
    (values(f"gain_3sigma,{WHERE},0.13,V,layout"), "not a row under"),
    (values("nm_h,ss temp=-40,0.17,V,layout"), "no row under mismatch"),
    ("row,place,value\nnm_h_3sigma,x,0.1\n", "no column"),
    ("", "no row under mismatch"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(TrialError, match=message):
        trial.signoff_bounds(text, ROWS)


# ------------------------------------------------------------------------------
# Current window and second delay figure
# ------------------------------------------------------------------------------

def test_current_window_from_the_locked_file():
    assert trial.current_window() == (5.0, 20.0)


@pytest.mark.parametrize("text", [
    "",
    "[[spec]]\nname = 'bias_current'\nmin = 5\n",
    "[[spec]]\nname = 'bias_voh_error'\nmin = -0.01\nmax = 0.01\n",
    "[[spec]\n",
])
def test_unusable_current_window_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(TrialError, match="bias_current"):
        trial.current_window(path)


def test_ring_at_another_point_fails():
    runs = {("ring", "tt_temp_-40", 0): Run(Path("r"), "", "",
                                            result={"ring_stage_ps": 600.0})}
    with pytest.raises(TrialError, match="ring figures"):
        trial.others(runs)


def test_strip_widths_are_the_generators():
    # trial.py runs under the system python3 without gdstk, so it holds its
    # own copy of the strip widths; they must stay those that the generator
    # draws
    from zolin import devices
    assert trial.END_STRIP == pytest.approx(devices.END_STRIP)
    assert trial.SHARED_STRIP == pytest.approx(devices.SHARED_STRIP)
    assert trial.STEPPED_STRIP == pytest.approx(devices.STEPPED_STRIP)
