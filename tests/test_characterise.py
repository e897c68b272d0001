# ------------------------------------------------------------------------------
# tests/test_characterise.py    delays, slews and tables of the characteriser
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zolin import characterise as c
from zolin.characterise import CharacteriseError

LEVELS = c.Levels(low=0.08, high=0.864, vol=0.06, voh=0.87, vth=0.5)
CSL = c.thresholds("csl", LEVELS, 1.2)
WINDOW = 10e-9
LEAD = 1e-9


def move(moment, start, duration, low, high):
    share = min(max((moment - start) / duration, 0.0), 1.0)
    return low + share * (high - low)


def waveforms(first_rising, input_ramp, output_delay, rise_ramp, fall_ramp, sense):
    """Samples every 1 ps: input edges at LEAD and LEAD + WINDOW, and the
    output following each after output_delay between V_OL and V_OH."""
    time = [index * 1e-12 for index in range(int((LEAD + 2 * WINDOW) / 1e-12) + 1)]
    start_high = not first_rising
    out_start_high = start_high == (sense == "positive_unate")
    levels_in = (LEVELS.low, LEVELS.high)
    levels_out = (LEVELS.vol, LEVELS.voh)
    a, y = [], []
    for moment in time:
        one = move(moment, LEAD, input_ramp, levels_in[start_high], levels_in[not start_high])
        a.append(move(moment, LEAD + WINDOW, input_ramp, one, levels_in[start_high])
                 if moment >= LEAD + WINDOW else one)
        first_span = fall_ramp if out_start_high else rise_ramp
        second_span = rise_ramp if out_start_high else fall_ramp
        out = move(moment, LEAD + output_delay, first_span,
                   levels_out[out_start_high], levels_out[not out_start_high])
        y.append(move(moment, LEAD + WINDOW + output_delay, second_span,
                      out, levels_out[out_start_high])
                 if moment >= LEAD + WINDOW else out)
    return time, a, y


# -- both edges, both orders ---------------------------------------------------
@pytest.mark.parametrize("first_rising", (True, False))
@pytest.mark.parametrize("sense", ("negative_unate", "positive_unate"))
def test_edges_are_named_by_the_output(first_rising, sense):
    time, a, y = waveforms(first_rising, 100e-12, 50e-12, 600e-12, 200e-12, sense)
    found = c.edge_figures(time, a, y, sense, CSL, WINDOW, LEVELS.swing, lead=LEAD)
    assert found["rise_transition"] == pytest.approx(0.6 * 600e-12, rel=0.01)
    assert found["fall_transition"] == pytest.approx(0.6 * 200e-12, rel=0.01)
    span = LEVELS.high - LEVELS.low
    input_rise_at = (LEVELS.vth - LEVELS.low) / span * 100e-12
    input_fall_at = (LEVELS.high - LEVELS.vth) / span * 100e-12
    rising_in = sense == "positive_unate"
    output_rise_at = 50e-12 + (LEVELS.vth - LEVELS.vol) / LEVELS.swing * 600e-12
    output_fall_at = 50e-12 + (LEVELS.voh - LEVELS.vth) / LEVELS.swing * 200e-12
    assert found["cell_rise"] == pytest.approx(
        output_rise_at - (input_rise_at if rising_in else input_fall_at), abs=1e-12)
    assert found["cell_fall"] == pytest.approx(
        output_fall_at - (input_fall_at if rising_in else input_rise_at), abs=1e-12)


def test_rising_and_falling_delays_are_not_swapped():
    time, a, y = waveforms(True, 100e-12, 50e-12, 900e-12, 100e-12, "negative_unate")
    found = c.edge_figures(time, a, y, "negative_unate", CSL, WINDOW, LEVELS.swing, lead=LEAD)
    assert found["cell_rise"] > 3 * found["cell_fall"]


# -- refusals ------------------------------------------------------------------
def test_output_that_never_crosses_fails():
    time, a, y = waveforms(True, 100e-12, 50e-12, 600e-12, 200e-12, "negative_unate")
    flat = [LEVELS.voh] * len(y)
    with pytest.raises(CharacteriseError):
        c.edge_figures(time, a, flat, "negative_unate", CSL, WINDOW, LEVELS.swing, lead=LEAD)


def test_output_short_of_a_slew_threshold_fails():
    time, a, y = waveforms(True, 100e-12, 50e-12, 600e-12, 200e-12, "negative_unate")
    clipped = [max(value, CSL.lower + 0.01) for value in y]
    with pytest.raises(CharacteriseError):
        c.edge_figures(time, a, clipped, "negative_unate", CSL, WINDOW, LEVELS.swing, lead=LEAD)


def test_unsettled_output_fails():
    time, a, y = waveforms(True, 100e-12, 50e-12, 600e-12, 200e-12, "negative_unate")
    drifting = [value + 0.5 * moment / time[-1] for moment, value in zip(time, y)]
    with pytest.raises(CharacteriseError):
        c.edge_figures(time, a, drifting, "negative_unate", CSL, WINDOW, LEVELS.swing, lead=LEAD)


def test_crossing_just_inside_and_outside_the_window():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 1.0, 1.0]
    assert c.crossing(time, values, 0.5, True, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(CharacteriseError):
        c.crossing(time, values, 0.5, True, 2.0, 3.0)
    with pytest.raises(CharacteriseError):
        c.crossing(time, values, 0.5, False, 0.0, 3.0)


# -- tables --------------------------------------------------------------------
def full(name="csl_inv_x1"):
    return {(name, slew, load): {"cell_rise": slew + load}
            for slew in c.SLEWS for load in c.LOADS}


def test_table_rows_are_slews_and_columns_loads():
    rows = c.table(full(), "csl_inv_x1", "cell_rise")
    assert len(rows) == len(c.SLEWS) and all(len(row) == len(c.LOADS) for row in rows)
    assert rows[1][3] == c.SLEWS[1] + c.LOADS[3]
    assert rows[3][1] == c.SLEWS[3] + c.LOADS[1]


def test_table_with_a_missing_point_fails():
    done = full()
    del done[("csl_inv_x1", c.SLEWS[2], c.LOADS[4])]
    with pytest.raises(CharacteriseError):
        c.table(done, "csl_inv_x1", "cell_rise")


def test_table_with_a_missing_figure_fails():
    with pytest.raises(CharacteriseError):
        c.table(full(), "csl_inv_x1", "cell_fall")


# -- ngspice output ------------------------------------------------------------
def test_figures_are_read():
    assert c.figures("x\nfigure vth 0.513434\nfigure vol 6.3E-02\n", ("vth", "vol")) == \
        {"vth": 0.513434, "vol": 0.063}


@pytest.mark.parametrize("log", ("", "figure vth 0.51\n", "figure vth 0.51\nfigure vol \n",
                                 "figure vth 0.51\nfigure vol nan\n",
                                 "figure vth 0.51\nfigure vth 0.52\nfigure vol 0.1\n"))
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(CharacteriseError):
        c.figures(log, ("vth", "vol"))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        c.read_columns(tmp_path / "edges.txt", ("v(a)", "v(y)", "ia"))


@pytest.mark.parametrize("text", ("", "time v(a) v(y) ia\n",
                                  "time v(a) v(y)\n0 0 0\n1 1 1\n",
                                  "time v(a) v(y) ia\n0 0 0 0\n1 1 x 1\n",
                                  "time v(a) v(y) ia\n0 0 0 0\n1 1 1\n"))
def test_garbled_waveform_fails(tmp_path, text):
    (tmp_path / "edges.txt").write_text(text)
    with pytest.raises(CharacteriseError):
        c.read_columns(tmp_path / "edges.txt", ("v(a)", "v(y)", "ia"))


# -- thresholds ----------------------------------------------------------------
def test_csl_thresholds_sit_on_the_swing():
    assert (CSL.input, CSL.output) == (0.5, 0.5)
    assert CSL.lower == pytest.approx(0.06 + 0.2 * 0.81)
    assert CSL.upper == pytest.approx(0.06 + 0.8 * 0.81)


def test_cmos_thresholds_sit_on_the_supply():
    cmos = c.thresholds("cmos", LEVELS, 1.2)
    assert (cmos.input, cmos.output, cmos.lower, cmos.upper) == \
        (0.5, 0.6, pytest.approx(0.24), pytest.approx(0.96))


def test_ramp_crosses_the_shares_of_the_drive_span_in_the_slew():
    whole = c.ramp_time(100e-12, CSL, 1.2)
    share = c.percentages(CSL, LEVELS, 1.2)
    span = LEVELS.high - LEVELS.low
    slope = span / whole
    assert (share["upper"] - share["lower"]) / 100 * span / slope == pytest.approx(100e-12)


def test_percentages_put_the_thresholds_at_their_volts():
    share = c.percentages(CSL, LEVELS, 1.2)
    assert LEVELS.low + share["input"] / 100 * (LEVELS.high - LEVELS.low) == pytest.approx(0.5)
    assert share["output"] / 100 * 1.2 == pytest.approx(0.5)
    assert share["lower"] / 100 * 1.2 == pytest.approx(CSL.lower)
    assert share["upper"] / 100 * 1.2 == pytest.approx(CSL.upper)


@pytest.mark.parametrize("text, value", (("0.08", 0.08), ("0.72 * vdd", 0.864)))
def test_levels_are_read(text, value):
    assert c._level(text, 1.2) == pytest.approx(value)


@pytest.mark.parametrize("text", ("vdd - 0.3", "", "0.72 * vss"))
def test_unread_levels_fail(text):
    with pytest.raises(CharacteriseError):
        c._level(text, 1.2)


def test_corners_are_the_locked_ones():
    found = c.corners()
    assert (found["tt"].vdd, found["tt"].temp) == (1.2, 27)
    assert (found["ss"].vdd, found["ss"].temp, found["ss"].res) == (1.08, 125, "wcs")


def test_run_without_an_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(c, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError):
        c.run(tmp_path / "run", "title\n.end\n", ("csl_inv_x1",))
