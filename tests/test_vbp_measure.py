# ------------------------------------------------------------------------------
# tests/test_vbp_measure.py    bias-line figures of the vbp bench
# ------------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "vbp_measure.py"

LOW     = 0.08
HIGH    = 0.864
VBP     = 0.648
VBC     = 0.292
CURRENT = 13.76e-6
RAMP    = 100e-12
RISE_AT = 10e-9
FALL_AT = 1.21e-6
STOP    = 2.41e-6
SAMPLE  = 1e-9

FALLING = "outputs_falling"
RISING  = "outputs_rising"
SLICES  = ("input_low", "input_high")


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "zolin.limits.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row["max"]
            for row in rows["spec"] if row["figure"].startswith("vbp.")}


LIMITS = limits()


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def trace(points, times):
    """Piecewise-linear values through (time, value) points."""
    values = []
    for moment in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 if t1 == t0 else
                              v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def pulse(start, *knots):
    """Offsets from zero at start through (time after start, offset) knots
    and back to zero."""
    return [(start, 0.0)] + [(start + moment, offset)
                             for moment, offset in knots]


def write_run(path, vbp=(), vbc=(), low=(), high=(), stop=STOP,
              extra=(), source=None):
    """A vbp.txt whose lines and currents carry the given offset knots, as
    shares of the current for the two static slices."""
    source = source or [(0, LOW), (RISE_AT, LOW), (RISE_AT + RAMP, HIGH),
                        (FALL_AT, HIGH), (FALL_AT + RAMP, LOW), (stop, LOW)]

    def line(base, knots, scale=1.0):
        return ([(0, base)] + [(moment, base + scale * offset)
                               for moment, offset in knots]
                + [(stop, base)])

    shapes = [source, line(VBP, vbp), line(VBC, vbc),
              line(CURRENT, low, CURRENT), line(CURRENT, high, CURRENT)]
    count = round(stop / SAMPLE)
    times = sorted({round(index * SAMPLE, 15) for index in range(count + 1)}
                   | {round(moment, 18) for shape in shapes
                      for moment, _ in shape if moment <= stop}
                   | set(extra))
    columns = [trace(shape, times) for shape in shapes]
    names = ("time", "v(a)", "v(vbp)", "v(vbc)", "i(vstaticlow)",
             "i(vstatichigh)")
    lines = [" ".join(f"{name:<16}" for name in names)]
    for row in zip(times, *columns):
        lines.append(" ".join(f"{value: .9e}" for value in row))
    path.mkdir(parents=True, exist_ok=True)
    (path / "vbp.txt").write_text("\n".join(lines) + "\n")
    return path


def measure(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value, *where = line.split()
        assert equals == "="
        figures[name, " ".join(where)] = float(value)
    return result, figures


def figures_of(folder):
    result, figures = measure(folder)
    assert result.returncode == 0, result.stderr
    return figures


# ------------------------------------------------------------------------------
# Quiet run
# ------------------------------------------------------------------------------

def test_quiet_run_prints_zero_for_every_figure(tmp_path):
    figures = figures_of(write_run(tmp_path))
    assert len(figures) == 14
    assert set(figures.values()) == {0.0}
    for event in (FALLING, RISING):
        for name in ("step_mv", "settle_ns", "vbc_step_mv"):
            assert (name, event) in figures
        for name in ("i_step_pct", "i_settle_pct"):
            for slice in SLICES:
                assert (name, f"{event} {slice}") in figures


# ------------------------------------------------------------------------------
# VBP step and settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("event", [FALLING, RISING])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_past_its_limit(tmp_path, event, sign):
    start = RISE_AT if event == FALLING else FALL_AT
    offset = sign * 1e-3 * (LIMITS["step_mv"] + 0.1)
    figures = figures_of(write_run(tmp_path, vbp=pulse(
        start, (1e-9, offset), (100e-9, 0))))
    assert figures["step_mv", event] == pytest.approx(
        LIMITS["step_mv"] + 0.1, abs=1e-4)
    assert figures["step_mv", event] > LIMITS["step_mv"]


@pytest.mark.parametrize("first, second", [(-0.010, 0.012), (0.012, -0.010)])
def test_greater_vbp_excursion_sets_the_step(tmp_path, first, second):
    figures = figures_of(write_run(tmp_path, vbp=pulse(
        RISE_AT, (1e-9, first), (5e-9, 0), (6e-9, second), (10e-9, 0))))
    assert figures["step_mv", FALLING] == pytest.approx(12, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_just_past_its_limit(tmp_path, sign):
    # VBP leaves the band and is back inside it 2.0125 ns after t0
    figures = figures_of(write_run(tmp_path, vbp=pulse(
        RISE_AT, (0.1e-9, sign * 0.008), (2.0e-9, sign * 0.008),
        (2.1e-9, 0))))
    assert figures["settle_ns", FALLING] == pytest.approx(2.0125, abs=1e-4)
    assert figures["settle_ns", FALLING] > LIMITS["settle_ns"]


@pytest.mark.parametrize("sign", [1, -1])
def test_step_inside_the_band_takes_no_settling(tmp_path, sign):
    figures = figures_of(write_run(tmp_path, vbp=pulse(
        FALL_AT, (1e-9, sign * 0.0069), (200e-9, 0))))
    assert figures["step_mv", RISING] == pytest.approx(6.9, abs=1e-4)
    assert figures["settle_ns", RISING] == 0


@pytest.mark.parametrize("first, second", [(0.020, 0.008), (0.008, 0.020)])
def test_later_exit_sets_the_settling(tmp_path, first, second):
    figures = figures_of(write_run(tmp_path, vbp=pulse(
        RISE_AT, (0.1e-9, first), (1.0e-9, 0), (2.0e-9, second),
        (3.0e-9, 0))))
    exit_share = (second - 0.007) / second
    assert figures["settle_ns", FALLING] == pytest.approx(
        2.0 + exit_share, abs=1e-4)


def test_settling_counts_from_the_final_value(tmp_path):
    # VBP comes to rest 10 mV below where it started within 1 ns, and is
    # within 7 mV of that final value after 0.3 ns
    figures = figures_of(write_run(tmp_path, vbp=[
        (RISE_AT, 0), (RISE_AT + 1e-9, -0.010), (FALL_AT, -0.010),
        (FALL_AT + 1e-9, 0)]))
    assert figures["settle_ns", FALLING] == pytest.approx(0.3, abs=1e-4)
    assert figures["step_mv", FALLING] == pytest.approx(10, abs=1e-4)


# ------------------------------------------------------------------------------
# Static slice currents
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slice", SLICES)
@pytest.mark.parametrize("sign", [1, -1])
def test_current_step_just_past_its_limit(tmp_path, slice, sign):
    share = sign * (LIMITS["i_step_pct"] + 0.1) / 100
    knots = pulse(RISE_AT, (0.2e-9, share), (0.5e-9, 0))
    figures = figures_of(write_run(tmp_path, **{slice.split("_")[1]: knots}))
    assert figures["i_step_pct", f"{FALLING} {slice}"] == pytest.approx(
        LIMITS["i_step_pct"] + 0.1, abs=1e-4)
    assert figures["i_step_pct", f"{FALLING} {slice}"] > LIMITS["i_step_pct"]
    assert figures["i_settle_pct", f"{FALLING} {slice}"] == 0
    other = SLICES[1 - SLICES.index(slice)]
    assert figures["i_step_pct", f"{FALLING} {other}"] == 0


@pytest.mark.parametrize("slice", SLICES)
@pytest.mark.parametrize("sign", [1, -1])
def test_current_settling_just_past_its_limit(tmp_path, slice, sign):
    share = sign * (LIMITS["i_settle_pct"] + 0.1) / 100
    knots = pulse(FALL_AT, (1e-9, share), (100e-9, share), (200e-9, 0))
    figures = figures_of(write_run(tmp_path, **{slice.split("_")[1]: knots}))
    assert figures["i_settle_pct", f"{RISING} {slice}"] == pytest.approx(
        LIMITS["i_settle_pct"] + 0.1, abs=1e-4)
    assert (figures["i_settle_pct", f"{RISING} {slice}"]
            > LIMITS["i_settle_pct"])


@pytest.mark.parametrize("first, second", [(0.08, -0.11), (-0.11, 0.08)])
def test_greater_current_excursion_sets_both_figures(tmp_path, first, second):
    figures = figures_of(write_run(tmp_path, low=pulse(
        RISE_AT, (3e-9, first), (5e-9, 0), (6e-9, second), (8e-9, 0))))
    assert figures["i_step_pct", f"{FALLING} input_low"] == pytest.approx(
        11, abs=1e-4)
    assert figures["i_settle_pct", f"{FALLING} input_low"] == pytest.approx(
        11, abs=1e-4)


def test_spike_before_two_nanoseconds_is_no_settling(tmp_path):
    figures = figures_of(write_run(tmp_path, high=pulse(
        RISE_AT, (0.5e-9, 0.30), (1.5e-9, 0))))
    assert figures["i_step_pct", f"{FALLING} input_high"] == pytest.approx(
        30, abs=1e-4)
    assert figures["i_settle_pct", f"{FALLING} input_high"] == 0


def test_current_at_two_nanoseconds_is_interpolated(tmp_path):
    # The current falls from 10 % to 0 between samples at 1.5 ns and 2.5 ns,
    # so it is 5 % at 2 ns, where no sample lies
    folder = write_run(tmp_path, low=[(RISE_AT, 0), (RISE_AT + 0.5e-9, 0.10),
                                      (RISE_AT + 1.5e-9, 0.10),
                                      (RISE_AT + 2.5e-9, 0)])
    text = (folder / "vbp.txt").read_text().splitlines()
    kept = [line for line in text[1:]
            if not 11.5e-9 < float(line.split()[0]) < 12.5e-9]
    (folder / "vbp.txt").write_text("\n".join(text[:1] + kept) + "\n")
    figures = figures_of(folder)
    assert figures["i_settle_pct", f"{FALLING} input_low"] == pytest.approx(
        5, abs=1e-4)


def test_jump_on_the_first_sample_of_the_edge_counts(tmp_path):
    # The solver's first step after the ramp's corner moves the input by
    # 10 uV and the current by 5 %; t0 stays on the corner
    corner = RISE_AT + 1e-15
    source = [(0, LOW), (RISE_AT, LOW), (corner, LOW + 1e-5),
              (RISE_AT + RAMP, HIGH), (FALL_AT, HIGH),
              (FALL_AT + RAMP, LOW), (STOP, LOW)]
    figures = figures_of(write_run(tmp_path, source=source, high=[
        (RISE_AT, 0), (corner, 0.05), (RISE_AT + 1e-9, 0)]))
    assert figures["i_step_pct", f"{FALLING} input_high"] == pytest.approx(
        5, abs=1e-4)


# ------------------------------------------------------------------------------
# VBC step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.030, -0.040), (-0.040, 0.030)])
def test_greater_vbc_excursion_sets_its_step(tmp_path, first, second):
    figures = figures_of(write_run(tmp_path, vbc=pulse(
        FALL_AT, (1e-9, first), (3e-9, 0), (4e-9, second), (100e-9, 0))))
    assert figures["vbc_step_mv", RISING] == pytest.approx(40, abs=1e-4)
    assert figures["vbc_step_mv", FALLING] == 0


# ------------------------------------------------------------------------------
# Runs too short to show a final value
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("event", [FALLING, RISING])
def test_vbp_moving_at_the_end_is_given_the_whole_event(tmp_path, event):
    # VBP recovers too slowly: still 1 mV off 0.25 us before the end
    start, end = (RISE_AT, FALL_AT) if event == FALLING else (FALL_AT, STOP)
    window = end - start
    result, figures = measure(write_run(tmp_path, vbp=[
        (start, 0), (start + 1e-9, -0.005), (end - 0.25e-6, -0.001),
        (end, 0)]))
    assert result.returncode == 0
    assert figures["settle_ns", event] == pytest.approx(1e9 * window,
                                                        abs=1e-3)
    assert figures["settle_ns", event] > LIMITS["settle_ns"]
    assert "still moves" in result.stderr


def test_vbp_quiet_for_the_last_part_is_trusted(tmp_path):
    end = FALL_AT
    result, figures = measure(write_run(tmp_path, vbp=[
        (RISE_AT, 0), (RISE_AT + 1e-9, -0.005), (end - 0.35e-6, -0.0004),
        (end, 0)]))
    assert figures["settle_ns", FALLING] == 0
    assert "still moves" not in result.stderr


def test_event_shorter_than_the_quiet_part_fails(tmp_path):
    source = [(0, LOW), (RISE_AT, LOW), (RISE_AT + RAMP, HIGH),
              (0.2e-6, HIGH), (0.2e-6 + RAMP, LOW), (STOP, LOW)]
    result, figures = measure(write_run(tmp_path, source=source))
    assert result.returncode != 0
    assert "lasts" in result.stderr
    assert not figures


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result, figures = measure(tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not figures


def test_no_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert not result.stdout


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1] + [lines[5].replace("e-", "x-", 1)]
     + lines[6:], "unreadable"),
    (lambda lines: lines[:40] + [" ".join(lines[40].split()[:4])]
     + lines[41:], "values where"),
    (lambda lines: [lines[0].replace("i(vstatichigh)", "i(vstatic)")]
     + lines[1:], "columns"),
    (lambda lines: lines[:1] + lines[1:2000][::-1], "backwards"),
    (lambda lines: [], "empty"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    folder = write_run(tmp_path)
    lines = (folder / "vbp.txt").read_text().splitlines()
    (folder / "vbp.txt").write_text("\n".join(damage(lines)) + "\n")
    result, figures = measure(folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


def test_falling_input_first_fails(tmp_path):
    source = [(0, HIGH), (RISE_AT, HIGH), (RISE_AT + RAMP, LOW),
              (FALL_AT, LOW), (FALL_AT + RAMP, HIGH), (STOP, HIGH)]
    result, _ = measure(write_run(tmp_path, source=source))
    assert result.returncode != 0
    assert "not a rise" in result.stderr


def test_flat_input_fails(tmp_path):
    result, _ = measure(write_run(tmp_path, source=[(0, LOW), (STOP, LOW)]))
    assert result.returncode != 0
    assert "never moves" in result.stderr


def test_input_moving_from_the_first_sample_fails(tmp_path):
    source = [(0, LOW), (RAMP, HIGH), (FALL_AT, HIGH),
              (FALL_AT + RAMP, LOW), (STOP, LOW)]
    result, _ = measure(write_run(tmp_path, source=source))
    assert result.returncode != 0
    assert "first sample" in result.stderr


def test_static_slice_without_current_fails(tmp_path):
    result, _ = measure(write_run(tmp_path, low=[(0, -1.0), (STOP, -1.0)]))
    assert result.returncode != 0
    assert "draws" in result.stderr
