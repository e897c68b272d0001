# ------------------------------------------------------------------------------
# zolin/waveform.py    settling, edges and excursions of simulated waveforms
# ------------------------------------------------------------------------------

import math
import os
from dataclasses import dataclass
from pathlib import Path


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    time: tuple
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


@dataclass(frozen=True)
class Settling:
    """Settling time and the run that follows, both from the ramp's end."""
    time: float
    window: float
    trusted: bool


@dataclass(frozen=True)
class Edge:
    """A move of a two-level signal: index and time of its last sample at
    the old level, time of its first at the new, and the samples between."""
    index: int
    start: float
    end: float
    rising: bool
    samples: int


@dataclass(frozen=True)
class StepResponse:
    """Step and excursions past the final value, as shares of the step."""
    step: float
    overshoot: float
    ringing: float
    trusted: bool


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def run_folder(arguments):
    """Folder of a bench run: the first argument, else signoff's SIGNOFF_DIR."""
    if arguments:
        return Path(arguments[0])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    raise WaveformError("no run folder given and SIGNOFF_DIR is not set")


def read(path, names):
    """ngspice wrdata table, written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise WaveformError(f"{path}: columns {' '.join(lines[0])} are not "
                            f"{' '.join(wanted)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in "
                                f"'{' '.join(fields)}'") from None
        if len(row) != len(wanted):
            raise WaveformError(f"{path}:{number}: {len(row)} values where "
                                f"{len(wanted)} are expected")
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} samples")

    time = tuple(row[0] for row in rows)
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    columns = {name: tuple(row[index + 1] for row in rows)
               for index, name in enumerate(names)}
    return Table(path, time, columns)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def last_exit(time, values, final, band, start):
    """Time after which the values stay within band of final, from start on.

    The crossing back into the band is interpolated between samples."""
    if band <= 0:
        raise WaveformError(f"settling band {band} is not positive")
    last = None
    for index in range(len(time)):
        if time[index] >= start and abs(values[index] - final) > band:
            last = index
    if last is None:
        return start
    if last == len(time) - 1:
        return time[-1]

    value, following = values[last], values[last + 1]
    edge = final + band if value > final else final - band
    share = (value - edge) / (value - following)
    return time[last] + share * (time[last + 1] - time[last])


def ramp_end(time, supply):
    """First sample at which the supply has reached its final value."""
    final = supply[-1]
    if final <= 0 or supply[0] > 0.5 * final:
        raise WaveformError(f"supply from {supply[0]} V to {final} V is "
                            "no ramp")
    for moment, value in zip(time, supply):
        if abs(value - final) <= 1e-6 * final:
            return moment
    raise WaveformError("supply never reaches its final value")


def start_time(time, supply, lines, band, trust):
    """Settling of every line after the supply ramp.

    A line that leaves the band within trust of the run's end may not have
    reached its final value, so the result is not trusted."""
    begin = ramp_end(time, supply)
    window = time[-1] - begin
    if window < trust:
        raise WaveformError(f"run ends {window:.3g} s after the ramp, under "
                            f"the {trust:.3g} s needed")
    settled = max(last_exit(time, values, values[-1], band, begin)
                  for values in lines)
    return Settling(settled - begin, window, settled <= time[-1] - trust)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def step_response(time, drive, values, late, settled, trust):
    """Response of values to a pulse on drive, whose sign gives the side.

    The step is the first excursion from the value before the pulse. The
    overshoot and the ringing are the greatest excursions past the final
    value on the far side, the ringing counted from late after the pulse.
    A response not within settled (a share of the step) of its final value
    over the last trust of the run is not trusted."""
    onset = next((index for index, value in enumerate(drive) if value != 0),
                 None)
    if onset is None:
        raise WaveformError("drive holds no pulse")
    if onset == 0:
        raise WaveformError("drive is on from the first sample, so there is "
                            "no value before the step")
    sign = 1 if drive[onset] > 0 else -1
    begin = time[onset - 1]
    if time[-1] - begin < late + trust:
        raise WaveformError(f"run ends {time[-1] - begin:.3g} s after the "
                            f"step, under the {late + trust:.3g} s needed")

    before = values[onset - 1]
    final = values[-1]
    after = range(onset, len(time))
    step = max(sign * (values[index] - before) for index in after)
    if step <= 0:
        raise WaveformError("values never move the way of the drive")

    far = [sign * (final - values[index]) for index in after]
    overshoot = max(0.0, max(far)) / step
    tail = [excursion for index, excursion in zip(after, far)
            if time[index] >= begin + late]
    ringing = max(0.0, max(tail)) / step

    quiet = last_exit(time, values, final, settled * step, begin)
    return StepResponse(step, overshoot, ringing, quiet <= time[-1] - trust)


# ------------------------------------------------------------------------------
# Edges and excursions
# ------------------------------------------------------------------------------

def edges(time, values, tolerance=1e-6):
    """Moves of a two-level signal between its least and greatest value.

    A sample within tolerance (a share of the swing) of either value holds
    that level. Each edge starts on the last sample at the old level and
    ends on the first at the new one."""
    low, high = min(values), max(values)
    swing = high - low
    if swing <= 0:
        raise WaveformError("signal never moves, so it has no edge")
    band = tolerance * swing

    def level(value):
        if abs(value - low) <= band:
            return False
        if abs(value - high) <= band:
            return True
        return None

    state = level(values[0])
    if state is None:
        raise WaveformError("signal starts between its levels")
    found, last = [], 0
    for index, value in enumerate(values):
        now = level(value)
        if now is None:
            continue
        if now != state:
            found.append(Edge(last, time[last], time[index], now,
                              index - last - 1))
            state = now
        last = index
    if level(values[-1]) is None:
        raise WaveformError("signal ends between its levels")
    return found


def window(time, values, begin, end):
    """Samples from begin to end, both included."""
    chosen = [value for moment, value in zip(time, values)
              if begin <= moment <= end]
    if len(chosen) < 2:
        raise WaveformError(f"fewer than two samples from {begin:.4g} s to "
                            f"{end:.4g} s")
    return chosen


def mean(time, values, begin, end):
    """Time average from begin to end, over the samples in between."""
    pairs = [(moment, value) for moment, value in zip(time, values)
             if begin <= moment <= end]
    if len(pairs) < 2:
        raise WaveformError(f"fewer than two samples from {begin:.4g} s to "
                            f"{end:.4g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2
               for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
    return area / (pairs[-1][0] - pairs[0][0])


def value_at(time, values, moment):
    """Value at moment, interpolated between samples."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:.6g} s lies outside the run, "
                            f"{time[0]:.6g} s to {time[-1]:.6g} s")
    for index in range(1, len(time)):
        if time[index] >= moment:
            earlier, later = time[index - 1], time[index]
            if later == earlier:
                return values[index]
            share = (moment - earlier) / (later - earlier)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def excursion(time, values, reference, start, stop):
    """Largest signed departure from reference from start to stop.

    The value at start is interpolated, so that a departure that is over
    by the first sample after start still counts there."""
    if stop < start:
        raise WaveformError(f"window from {start:.6g} s to {stop:.6g} s "
                            "runs backwards")
    departures = [value_at(time, values, start) - reference]
    departures += [value - reference for moment, value in zip(time, values)
                   if start < moment <= stop]
    return max(departures, key=abs)
