# ------------------------------------------------------------------------------
# tests/test_waveform.py    bias bench settling and step measurements
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from zolin import waveform
from zolin.waveform import WaveformError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "bias_measure.py"

VDD     = 1.2
VBP     = 0.648
VBC     = 0.309
RISE    = 10e-9
STEP_AT = 100e-9
STEP    = 0.005
SAMPLE  = 1e-9

BAND    = 0.007
LATE    = 1e-6
TRUST   = 1e-6
SETTLED = 0.01


def trace(knots, times):
    """Piecewise-linear values through (time, value) knots."""
    values = []
    for moment in times:
        for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
            if t0 <= moment <= t1:
                values.append(v0 if t1 == t0 else
                              v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(knots[-1][1])
    return values


def grid(stop, knots=()):
    count = round(stop / SAMPLE)
    return sorted({round(index * SAMPLE, 15) for index in range(count + 1)}
                  | {round(moment, 15) for moment, _ in knots})


def write(path, names, times, *columns):
    lines = [" ".join(f"{name:<13}" for name in ("time",) + tuple(names))]
    for row in zip(times, *columns):
        lines.append(" ".join(f"{value: .6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def start_run(path, vbp_knots=(), vbc_knots=(), rise=RISE):
    """Lines at their final values from the ramp's end, unless knots of
    (time after the ramp, offset from the final value) say otherwise."""
    stop = rise + 5e-6

    def line(final, knots):
        shape = [(0, 0)]
        if not knots or knots[0][0] > 0:
            shape.append((rise, final))
        shape += [(rise + t, final + offset) for t, offset in knots]
        return shape + [(stop, final)]

    vbp, vbc = line(VBP, vbp_knots), line(VBC, vbc_knots)
    times = grid(stop, vbp + vbc)
    supply = trace([(0, 0), (rise, VDD), (stop, VDD)], times)
    return write(path, ("v(vdd)", "v(vbp)", "v(vbc)"), times, supply,
                 trace(vbp, times), trace(vbc, times))


def step_run(path, knots=(), sign=1, step=STEP):
    """A step of sign and size at STEP_AT, back to VBP within 100 ns, and
    then knots (time after the step, share of the step past the final
    value on the far side)."""
    stop = STEP_AT + 5e-6
    shape = [(0, VBP), (STEP_AT, VBP), (STEP_AT + 0.1e-9, VBP + sign * step),
             (STEP_AT + 100e-9, VBP)]
    shape += [(STEP_AT + t, VBP - sign * share * step) for t, share in knots]
    shape.append((stop, VBP))
    pulse = [(0, 0), (STEP_AT, 0), (STEP_AT + 1e-12, sign * 1.4e-3),
             (STEP_AT + 100e-12, sign * 1.4e-3), (STEP_AT + 101e-12, 0),
             (stop, 0)]
    times = grid(stop, shape + pulse)
    return write(path, ("v(drive)", "v(vbp)"), times, trace(pulse, times),
                 trace(shape, times))


def settle(path):
    table = waveform.read(path, ("v(vdd)", "v(vbp)", "v(vbc)"))
    return waveform.start_time(table.time, table["v(vdd)"],
                               (table["v(vbp)"], table["v(vbc)"]), BAND, TRUST)


def respond(path):
    table = waveform.read(path, ("v(drive)", "v(vbp)"))
    return waveform.step_response(table.time, table["v(drive)"],
                                  table["v(vbp)"], LATE, SETTLED, TRUST)


def held(offset, until):
    """Knots that hold a line offset from its final value, then release it."""
    return ((0, offset), (until, offset), (until + 1e-9, 0))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_settled_lines_take_no_time(tmp_path):
    settling = settle(start_run(tmp_path / "run.txt"))
    assert settling.time == 0 and settling.trusted
    assert settling.window == pytest.approx(5e-6)


@pytest.mark.parametrize("offset", [0.0071, -0.0071])
def test_just_outside_the_band_counts(tmp_path, offset):
    settling = settle(start_run(tmp_path / "run.txt",
                                vbp_knots=held(offset, 1.01e-6)))
    assert settling.time == pytest.approx(1.01e-6, abs=1e-9)
    assert settling.time > 1e-6


@pytest.mark.parametrize("offset", [0.0069, -0.0069])
def test_just_inside_the_band_does_not_count(tmp_path, offset):
    settling = settle(start_run(tmp_path / "run.txt",
                                vbp_knots=held(offset, 3e-6)))
    assert settling.time == 0


@pytest.mark.parametrize("vbp_until, vbc_until, latest", [
    (0.4e-6, 1.2e-6, 1.2e-6), (1.2e-6, 0.4e-6, 1.2e-6)])
def test_later_line_sets_the_time(tmp_path, vbp_until, vbc_until, latest):
    settling = settle(start_run(tmp_path / "run.txt",
                                vbp_knots=held(0.05, vbp_until),
                                vbc_knots=held(-0.05, vbc_until)))
    assert settling.time == pytest.approx(latest, abs=2e-9)


def test_slow_ramp_counts_from_its_end(tmp_path):
    settling = settle(start_run(tmp_path / "run.txt", rise=10e-6,
                                vbp_knots=held(0.02, 0.5e-6)))
    assert settling.time == pytest.approx(0.5e-6, abs=2e-9)


def test_excursion_in_the_last_microsecond_is_not_trusted(tmp_path):
    settling = settle(start_run(tmp_path / "run.txt",
                                vbc_knots=((4.2e-6, 0), (4.3e-6, 0.01),
                                           (4.4e-6, 0))))
    assert not settling.trusted


def test_flat_supply_is_no_ramp(tmp_path):
    path = start_run(tmp_path / "run.txt")
    lines = path.read_text().splitlines()
    flat = [lines[0]] + [" ".join([row.split()[0], f"{VDD:e}"] + row.split()[2:])
                         for row in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(WaveformError, match="no ramp"):
        settle(path)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_overdamped_step_gives_zero(tmp_path, sign):
    response = respond(step_run(tmp_path / "run.txt", sign=sign))
    assert response.step == pytest.approx(STEP, rel=1e-4)
    assert response.overshoot == 0 and response.ringing == 0
    assert response.trusted


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_just_past_a_fifth(tmp_path, sign):
    response = respond(step_run(tmp_path / "run.txt", sign=sign,
                                knots=((200e-9, 0.201), (300e-9, 0))))
    assert response.overshoot == pytest.approx(0.201, abs=2e-4)
    assert response.overshoot > 0.20


@pytest.mark.parametrize("sign", [1, -1])
def test_near_side_excursion_is_no_overshoot(tmp_path, sign):
    response = respond(step_run(tmp_path / "run.txt", sign=sign,
                                knots=((200e-9, -0.5), (300e-9, 0))))
    assert response.overshoot == 0


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_greater_lobe_sets_the_overshoot(tmp_path, first, second):
    response = respond(step_run(tmp_path / "run.txt",
                                knots=((200e-9, first), (300e-9, 0),
                                       (400e-9, second), (500e-9, 0))))
    assert response.overshoot == pytest.approx(0.3, abs=2e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_just_past_two_percent(tmp_path, sign):
    response = respond(step_run(tmp_path / "run.txt", sign=sign,
                                knots=((1.1e-6, 0), (1.2e-6, 0.021),
                                       (1.3e-6, 0))))
    assert response.ringing == pytest.approx(0.021, abs=2e-4)
    assert response.ringing > 0.02


def test_lobe_before_one_microsecond_is_no_ringing(tmp_path):
    response = respond(step_run(tmp_path / "run.txt",
                                knots=((0.9e-6, 0), (0.99e-6, 0.05),
                                       (1.0e-6, 0))))
    assert response.overshoot == pytest.approx(0.05, abs=2e-4)
    assert response.ringing == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.04, 0.03), (0.03, 0.04)])
def test_greater_late_lobe_sets_the_ringing(tmp_path, first, second):
    response = respond(step_run(tmp_path / "run.txt",
                                knots=((1.1e-6, 0), (1.2e-6, first),
                                       (1.3e-6, 0), (1.4e-6, second),
                                       (1.5e-6, 0))))
    assert response.ringing == pytest.approx(0.04, abs=2e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_lobe_in_the_last_microsecond_is_not_trusted(tmp_path, sign):
    response = respond(step_run(tmp_path / "run.txt", sign=sign,
                                knots=((4.3e-6, 0), (4.4e-6, 0.05),
                                       (4.5e-6, 0))))
    assert not response.trusted


def test_response_against_the_drive_fails(tmp_path):
    path = step_run(tmp_path / "run.txt", sign=1)
    lines = path.read_text().splitlines()
    flipped = [lines[0]] + [" ".join([row.split()[0],
                                      f"{-float(row.split()[1]):e}",
                                      row.split()[2]])
                            for row in lines[1:]]
    path.write_text("\n".join(flipped) + "\n")
    with pytest.raises(WaveformError, match="never move"):
        respond(path)


def test_drive_without_pulse_fails(tmp_path):
    path = write(tmp_path / "run.txt", ("v(drive)", "v(vbp)"),
                 [0, 3e-6], [0, 0], [VBP, VBP])
    with pytest.raises(WaveformError, match="no pulse"):
        respond(path)


def test_short_run_fails(tmp_path):
    path = write(tmp_path / "run.txt", ("v(drive)", "v(vbp)"),
                 [0, 1e-9, 2e-9, 1e-6], [0, 1e-3, 0, 0],
                 [VBP, VBP + STEP, VBP, VBP])
    with pytest.raises(WaveformError, match="after the step"):
        respond(path)


# ------------------------------------------------------------------------------
# Edges and excursions
# ------------------------------------------------------------------------------

def test_edges_start_on_the_last_held_sample():
    times = [0, 1e-9, 2e-9, 2.0001e-9, 2.1e-9, 3e-9, 4e-9, 4.1e-9, 5e-9]
    values = [0.08, 0.08, 0.08, 0.0801, 0.86, 0.86, 0.86, 0.08, 0.08]
    found = waveform.edges(times, values)
    assert [(edge.index, edge.start, edge.rising) for edge in found] == [
        (2, 2e-9, True), (6, 4e-9, False)]


def test_edge_from_the_first_sample_starts_there():
    found = waveform.edges([0, 1e-9, 2e-9], [0.08, 0.86, 0.86])
    assert [(edge.index, edge.rising) for edge in found] == [(0, True)]


def test_flat_signal_has_no_edge():
    with pytest.raises(WaveformError, match="never moves"):
        waveform.edges([0, 1e-9], [0.08, 0.08])


def test_value_between_samples_is_interpolated():
    assert waveform.value_at([0, 1e-9, 2e-9], [0, 1, 3],
                             1.5e-9) == pytest.approx(2)


@pytest.mark.parametrize("moment", [-1e-9, 3e-9])
def test_value_outside_the_run_fails(moment):
    with pytest.raises(WaveformError, match="outside the run"):
        waveform.value_at([0, 1e-9, 2e-9], [0, 1, 3], moment)


@pytest.mark.parametrize("values, expected", [
    ([0, 2, -3, 0], -3), ([0, -3, 2, 0], -3), ([0, 3, -2, 0], 3),
    ([0, -2, 3, 0], 3)])
def test_excursion_keeps_the_sign_of_the_greater(values, expected):
    times = [0, 1, 2, 3]
    assert waveform.excursion(times, values, 0, 0, 3) == expected


def test_excursion_counts_the_interpolated_start():
    assert waveform.excursion([0, 1, 2], [4, 0, 0], 0, 0.5, 2) == 2


def test_backward_window_fails():
    with pytest.raises(WaveformError, match="backwards"):
        waveform.excursion([0, 1, 2], [0, 1, 0], 0, 2, 1)


# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        waveform.read(tmp_path / "absent.txt", ("v(vbp)",))


def test_empty_file_fails(tmp_path):
    (tmp_path / "run.txt").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        waveform.read(tmp_path / "run.txt", ("v(vbp)",))


@pytest.mark.parametrize("text, message", [
    (" time v(vbp)\n", "0 samples"),
    (" time v(vbp)\n 0 0.6\n", "1 samples"),
    (" time v(vbc)\n 0 0.6\n 1e-9 0.6\n", "columns"),
    (" 0 0.6\n 1e-9 0.6\n", "columns"),
    (" time v(vbp)\n 0 0.6\n 1e-9 0.6 0.7\n", "3 values"),
    (" time v(vbp)\n 0 0.6\n 1e-9\n", "1 values"),
    (" time v(vbp)\n 0 0.6\n 1e-9 0.6x\n", "unreadable"),
    (" time v(vbp)\n 0 0.6\n 1e-9 nan\n", "not finite"),
    (" time v(vbp)\n 1e-9 0.6\n 0 0.6\n", "backwards"),
])
def test_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(WaveformError, match=message):
        waveform.read(tmp_path / "run.txt", ("v(vbp)",))


# ------------------------------------------------------------------------------
# Bench script
# ------------------------------------------------------------------------------

def full_folder(folder):
    for count in (1, 400):
        for ramp in ("10n", "10u"):
            for hold in ("vss", "vdd"):
                start_run(folder / f"start_{count}_{ramp}_{hold}.txt",
                          rise=1e-8 if ramp == "10n" else 1e-5)
    for count in (1, 400, "small"):
        step_run(folder / f"step_{count}_up.txt", sign=1)
        step_run(folder / f"step_{count}_down.txt", sign=-1)
    return folder


def measure(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_script_prints_every_figure(tmp_path):
    result = measure(full_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    names = [line.split()[0] for line in result.stdout.splitlines()]
    assert names.count("bias_start") == 4
    assert names.count("bias_start_block") == 4
    assert names.count("bias_overshoot") == 6
    assert names.count("bias_ringing") == 6


def test_script_fails_on_a_missing_run(tmp_path):
    (full_folder(tmp_path) / "step_400_down.txt").unlink()
    result = measure(tmp_path)
    assert result.returncode != 0
    assert "step_400_down" in result.stderr


def test_script_fails_on_an_empty_run(tmp_path):
    (full_folder(tmp_path) / "start_400_10u_vdd.txt").write_text("")
    result = measure(tmp_path)
    assert result.returncode != 0
    assert "start_400_10u_vdd" in result.stderr


def test_script_fails_without_a_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_unsettled_runs_print_failing_values(tmp_path):
    full_folder(tmp_path)
    step_run(tmp_path / "step_1_up.txt",
             knots=((4.3e-6, 0), (4.4e-6, 0.05), (4.5e-6, 0)))
    start_run(tmp_path / "start_1_10n_vss.txt",
              vbp_knots=((4.2e-6, 0), (4.3e-6, 0.01), (4.4e-6, 0)))
    result = measure(tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value, run = line.split()
        figures[name, run] = float(value)
    assert figures["bias_start", "start_1_10n_vss"] == pytest.approx(5.0)
    assert figures["bias_overshoot", "step_1_up"] == 1.0
    assert figures["bias_ringing", "step_1_up"] == 1.0
    assert "still moves" in result.stderr


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def test_argument_names_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", "/elsewhere")
    assert waveform.run_folder([str(tmp_path)]) == tmp_path


def test_signoff_dir_names_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.run_folder([]) == tmp_path


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveformError, match="SIGNOFF_DIR"):
        waveform.run_folder([])
