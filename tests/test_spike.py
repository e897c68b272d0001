# ------------------------------------------------------------------------------
# tests/test_spike.py    spike bench edges, peaks and settling checks
# ------------------------------------------------------------------------------

import bisect
import importlib.util
from pathlib import Path

import pytest

from zolin import waveform
from zolin.waveform import WaveformError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "spike_measure.py"
SPEC = importlib.util.spec_from_file_location("spike_measure", SCRIPT)
measure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(measure)

RISE_AT = 2.5e-9
FALL_AT = 14.5e-9
STOP    = 26.5e-9
SAMPLE  = 10e-12

LOW, HIGH     = 0.08, 0.864
Y_HIGH, Y_LOW = 0.870, 0.076
I_HIGH        = 13.76e-6
I_LOW         = 14.01e-6


def trace(knots, times):
    """Piecewise-linear values through (time, value) knots."""
    moments = [moment for moment, _ in knots]
    values = []
    for moment in times:
        index = bisect.bisect_right(moments, moment)
        if index == 0:
            values.append(knots[0][1])
        elif index == len(knots):
            values.append(knots[-1][1])
        else:
            (t0, v0), (t1, v1) = knots[index - 1], knots[index]
            values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
    return values


def bump(at, height, width=0.2e-9):
    return [(at - width / 2, 0.0), (at, height), (at + width / 2, 0.0)]


def add(base, bumps, times):
    values = trace(base, times)
    for knots in bumps:
        values = [value + extra
                  for value, extra in zip(values, trace(knots, times))]
    return values


def source(low, high, ramp):
    return [(0, low), (RISE_AT, low), (RISE_AT + ramp, high),
            (FALL_AT, high), (FALL_AT + ramp, low), (STOP, low)]


def output(first_high, delay=0.5e-9, swing=Y_HIGH - Y_LOW):
    start, other = (Y_HIGH, Y_HIGH - swing) if first_high else \
                   (Y_HIGH - swing, Y_HIGH)
    return [(0, start), (RISE_AT + delay, start),
            (RISE_AT + delay + 0.5e-9, other), (FALL_AT + delay, other),
            (FALL_AT + delay + 0.5e-9, start), (STOP, start)]


def x1_current():
    return [(0, I_HIGH), (RISE_AT + 1e-9, I_HIGH), (RISE_AT + 2e-9, I_LOW),
            (FALL_AT + 1e-9, I_LOW), (FALL_AT + 2e-9, I_HIGH),
            (STOP, I_HIGH)]


def write(path, columns, times):
    names = ("time",) + measure.COLUMNS
    lines = [" ".join(f"{name:<15}" for name in names)]
    for index, moment in enumerate(times):
        row = [moment] + [columns[name][index] for name in measure.COLUMNS]
        lines.append(" ".join(f"{value: .7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, bumps=None, currents=None, outputs=None, step_ramp=50e-12):
    """A synthetic spike.txt. bumps maps a trace to extra knots added to its
    current; currents and outputs replace a trace's knots."""
    bumps = bumps or {}
    knots = {
        "v(csl)":  source(LOW, HIGH, 0.1e-9),
        "v(step)": source(LOW, HIGH, step_ramp),
        "v(kit)":  source(0.0, 1.2, 0.1e-9),
    }
    for trace_ in measure.TRACES:
        kit = trace_.name.startswith("kit_")
        knots[trace_.name] = [(0, 5e-11), (STOP, 5e-11)] if kit else x1_current()
        knots[f"v(y_{trace_.name})"] = output(first_high=not kit)
    knots.update(currents or {})
    knots.update(outputs or {})

    edges = {moment for base in knots.values() for moment, _ in base}
    edges |= {moment for extra in bumps.values() for knots_ in extra
              for moment, _ in knots_}
    count = round(STOP / SAMPLE)
    times = sorted({round(index * SAMPLE, 16) for index in range(count + 1)}
                   | {round(moment, 16) for moment in edges
                      if 0 <= moment <= STOP})
    columns = {name: add(base, bumps.get(name, ()), times)
               for name, base in knots.items()}
    return write(path, columns, times)


def figures(path):
    table = waveform.read(path, measure.COLUMNS)
    return {name: (value, note) for name, value, note in measure.figures(table)}


# ------------------------------------------------------------------------------
# Peak picker
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [
    (0.3, -0.2, 0.3), (-0.2, 0.3, 0.3), (-0.3, 0.2, -0.3), (0.2, -0.3, -0.3)])
def test_greater_deviation_either_way_wins(first, second, expected):
    times = [0, 1, 2, 3, 4]
    values = [1.0, 1.0 + first, 1.0, 1.0 + second, 1.0]
    assert waveform.excursion(times, values, 1.0, 0, 4) == \
        pytest.approx(expected)


def test_deviation_outside_the_window_is_ignored():
    times = [0, 1, 2, 3, 4]
    values = [1.0, 5.0, 1.0, 1.2, 1.0]
    assert waveform.excursion(times, values, 1.0, 2, 4) == \
        pytest.approx(0.2)


def test_edges_of_a_two_level_source():
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    found = waveform.edges(times, [0, 0, 0.5, 1, 1, 0.4, 0, 0], 0.001)
    assert [(edge.start, edge.end, edge.rising, edge.samples)
            for edge in found] == [(1, 3, True, 1), (4, 6, False, 1)]


def test_source_that_starts_between_levels_fails():
    with pytest.raises(WaveformError, match="starts between"):
        waveform.edges([0, 1, 2], [0.5, 1, 0], 0.001)


# ------------------------------------------------------------------------------
# Figures of a whole run
# ------------------------------------------------------------------------------

def test_spikes_as_ratios_to_the_static_current(tmp_path):
    path = run(tmp_path / "spike.txt", bumps={
        "rated": [bump(3.2e-9, 0.15 * I_HIGH), bump(15.2e-9, -0.09 * I_LOW)],
        "fo1":   [bump(3.2e-9, 0.20 * I_HIGH), bump(15.2e-9, -0.13 * I_LOW)],
        "kit_rated": [bump(2.8e-9, 200e-6), bump(14.8e-9, -25e-6)]})
    found = figures(path)
    assert found["i_static_ua"][0] == pytest.approx(1e6 * I_HIGH, rel=1e-6)
    assert found["i_static_low_ua"][0] == pytest.approx(1e6 * I_LOW, rel=1e-6)
    assert found["i_max_fall_rated"] == (pytest.approx(0.15, abs=1e-6), "above")
    assert found["i_max_rise_rated"] == (pytest.approx(0.09, abs=1e-6), "below")
    assert found["i_max_fall_fo1"][0] == pytest.approx(0.20, abs=1e-6)
    assert found["i_max_rise_fo1"][0] == pytest.approx(0.13, abs=1e-6)
    assert found["kit_inv_rise_rated_ua"] == (pytest.approx(200.0, rel=1e-5),
                                             "above")
    assert found["kit_inv_rise_rated"][0] == pytest.approx(200e-6 / I_HIGH,
                                                           rel=1e-5)
    assert found["kit_inv_fall_rated_ua"] == (pytest.approx(25.0, rel=1e-5),
                                             "below")


def test_every_figure_is_printed(tmp_path):
    names = set(figures(run(tmp_path / "spike.txt")))
    expected = {"i_static_ua", "i_static_low_ua"}
    for edge in ("rise", "fall"):
        for load in ("rated", "fo1"):
            expected |= {f"i_max_{edge}_{load}", f"i_max_{edge}_{load}_step",
                         f"kit_inv_{edge}_{load}", f"kit_inv_{edge}_{load}_ua"}
    assert names == expected


@pytest.mark.parametrize("up, down, expected, side", [
    (0.30, 0.20, 0.30, "above"), (0.20, 0.30, 0.30, "below")])
@pytest.mark.parametrize("up_first", [True, False])
def test_greater_lobe_of_an_edge_sets_its_figure(tmp_path, up, down,
                                                  expected, side, up_first):
    early, late = (3.0e-9, 3.3e-9) if up_first else (3.3e-9, 3.0e-9)
    path = run(tmp_path / "spike.txt", bumps={
        "fo1": [bump(early, up * I_HIGH), bump(late, -down * I_HIGH)]})
    assert figures(path)["i_max_fall_fo1"] == (pytest.approx(expected,
                                                             abs=1e-6), side)


def test_rise_is_taken_against_the_current_before_it(tmp_path):
    path = run(tmp_path / "spike.txt",
               bumps={"rated": [bump(15.2e-9, 0.1 * I_LOW)]})
    assert figures(path)["i_max_rise_rated"][0] == pytest.approx(0.1, abs=1e-6)


def test_step_window_opens_when_the_step_has_landed(tmp_path):
    path = run(tmp_path / "spike.txt", bumps={
        "fo1_step": [bump(RISE_AT + 25e-12, 8 * I_HIGH, 40e-12),
                     bump(RISE_AT + 0.3e-9, 0.6 * I_HIGH)]})
    assert figures(path)["i_max_fall_fo1_step"][0] == pytest.approx(0.6,
                                                                    abs=1e-6)


def test_driven_window_opens_as_the_source_moves(tmp_path):
    path = run(tmp_path / "spike.txt", bumps={
        "fo1": [bump(RISE_AT + 50e-12, 0.4 * I_HIGH, 40e-12)]})
    assert figures(path)["i_max_fall_fo1"][0] == pytest.approx(0.4, abs=1e-6)


# ------------------------------------------------------------------------------
# Settling and switching
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drift, settled", [(0.0049, True), (0.0051, False)])
def test_current_moving_before_an_edge(tmp_path, drift, settled):
    current = [(0, I_HIGH), (RISE_AT + 1e-9, I_HIGH), (RISE_AT + 2e-9, I_LOW),
               (FALL_AT - 1.5e-9, I_LOW),
               (FALL_AT - 0.5e-9, I_LOW + drift * I_HIGH),
               (FALL_AT, I_LOW + drift * I_HIGH), (FALL_AT + 2e-9, I_HIGH),
               (STOP, I_HIGH)]
    path = run(tmp_path / "spike.txt", currents={"rated_step": current})
    if settled:
        figures(path)
    else:
        with pytest.raises(WaveformError, match="rated_step: moves"):
            figures(path)


@pytest.mark.parametrize("offset, settled", [(0.0049, True), (0.0051, False)])
def test_current_not_back_at_the_end(tmp_path, offset, settled):
    end = I_HIGH * (1 + offset)
    current = x1_current()[:-2] + [(FALL_AT + 2e-9, end), (STOP, end)]
    path = run(tmp_path / "spike.txt", currents={"fo1": current})
    if settled:
        figures(path)
    else:
        with pytest.raises(WaveformError, match="fo1: ends at"):
            figures(path)


@pytest.mark.parametrize("swing, switched", [(0.31, True), (0.29, False)])
def test_output_that_barely_moves(tmp_path, swing, switched):
    path = run(tmp_path / "spike.txt",
               outputs={"v(y_kit_fo1)": output(first_high=False, swing=swing)})
    if switched:
        figures(path)
    else:
        with pytest.raises(WaveformError, match="v\\(y_kit_fo1\\) moves by"):
            figures(path)


def test_step_too_fast_for_the_samples_fails(tmp_path):
    path = run(tmp_path / "spike.txt", step_ramp=15e-12)
    with pytest.raises(WaveformError, match="samples, under 3"):
        figures(path)


def test_source_moving_three_times_fails(tmp_path):
    knots = source(0.0, 1.2, 0.1e-9)[:-1] + [(20e-9, 0.0), (20.1e-9, 1.2),
                                             (STOP, 1.2)]
    path = run(tmp_path / "spike.txt", currents={"v(kit)": knots})
    with pytest.raises(WaveformError, match="moves 3 times"):
        figures(path)


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path, capsys):
    assert measure.main([str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = run(tmp_path / "spike.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines))
    assert measure.main([str(tmp_path)]) == 1
    assert "columns" in capsys.readouterr().err


def test_garbled_number_fails(tmp_path, capsys):
    path = run(tmp_path / "spike.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-05", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main([str(tmp_path)]) == 1
    assert "unreadable number" in capsys.readouterr().err


def test_no_folder_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main([]) != 0


def test_clean_run_prints_every_figure(tmp_path, capsys):
    run(tmp_path / "spike.txt")
    assert measure.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 18
    assert all(" = " in line for line in lines)
