#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/spike_measure.py    supply spike figures of spike.sp
# ------------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zolin import waveform
from zolin.waveform import WaveformError

LEVEL    = 1e-6      # share of a source's swing that still counts as its level
QUIET    = 2e-9      # s, static window before each edge and at the run's end
SETTLED  = 0.005     # share of I by which a static current may move
SWING    = 0.3       # V, least output move that counts as an edge
RESOLVED = 3         # least samples inside a source's move

# Each stage under test: its supply current, its source, and where the
# window of its spike opens. A driven stage's window opens as its source
# starts to move. A stepped stage's opens once the step has reached its
# level, because the step's own coupling into the supply scales with its
# slope and is no part of the reference's spike.
@dataclass(frozen=True)
class Trace:
    name: str
    source: str
    stepped: bool


TRACES = (
    Trace("rated",      "v(csl)",  False),
    Trace("fo1",        "v(csl)",  False),
    Trace("rated_step", "v(step)", True),
    Trace("fo1_step",   "v(step)", True),
    Trace("kit_rated",  "v(kit)",  False),
    Trace("kit_fo1",    "v(kit)",  False),
)
SOURCES = ("v(csl)", "v(step)", "v(kit)")
COLUMNS = (SOURCES + tuple(trace.name for trace in TRACES)
           + tuple(f"v(y_{trace.name})" for trace in TRACES))


@dataclass(frozen=True)
class Spike:
    output: str          # rise or fall
    static: float        # A, before the edge
    deviation: float     # A, signed


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def source_edges(table, source):
    found = waveform.edges(table.time, table[source], LEVEL)
    if len(found) != 2:
        raise WaveformError(f"{source} moves {len(found)} times, not twice")
    for edge in found:
        if edge.samples < RESOLVED:
            raise WaveformError(f"{source} moves at {edge.start:.4g} s in "
                                f"{edge.samples} samples, under {RESOLVED}")
    return found


def static(table, column, end, earliest, band):
    """Mean over the quiet window that ends at end, which must hold still."""
    begin = end - QUIET
    if begin < earliest:
        raise WaveformError(f"{column}: no quiet {QUIET:.3g} s before "
                            f"{end:.4g} s")
    values = waveform.window(table.time, table[column], begin, end)
    if max(values) - min(values) > band:
        raise WaveformError(f"{column}: moves by {max(values) - min(values):.4g} "
                            f"from {begin:.4g} s to {end:.4g} s, over the "
                            f"{band:.4g} allowed")
    return waveform.mean(table.time, table[column], begin, end)


def output_move(table, trace, begin, following):
    column = f"v(y_{trace.name})"
    before = waveform.mean(table.time, table[column], begin - QUIET, begin)
    after = waveform.mean(table.time, table[column], following - QUIET,
                          following)
    move = after - before
    if abs(move) < SWING:
        raise WaveformError(f"{column} moves by {move:.4g} V over the edge at "
                            f"{begin:.4g} s, under {SWING} V")
    return "rise" if move > 0 else "fall"


def spikes(table, trace, band):
    found = source_edges(table, trace.source)
    end = table.time[-1]
    if end - QUIET < found[-1].end:
        raise WaveformError(f"run ends {end - found[-1].end:.3g} s after the "
                            f"last edge, under {QUIET:.3g} s")

    result, earliest = [], table.time[0]
    for index, edge in enumerate(found):
        following = found[index + 1].start if index + 1 < len(found) else end
        before = static(table, trace.name, edge.start, earliest, band)
        output = output_move(table, trace, edge.start, following)
        begin = edge.end if trace.stepped else edge.start
        deviation = waveform.excursion(table.time, table[trace.name],
                                       before, begin, following)
        result.append(Spike(output, before, deviation))
        earliest = edge.end

    # The run ends in the state that it starts in, so the last edge has
    # settled only if the current is back at its first static value.
    last = static(table, trace.name, end, earliest, band)
    if abs(last - result[0].static) > band:
        raise WaveformError(f"{trace.name}: ends at {last:.6g} A against "
                            f"{result[0].static:.6g} A at the start")
    if result[0].output == result[1].output:
        raise WaveformError(f"v(y_{trace.name}) moves the same way twice")
    return result


def figures(table):
    """(name, value, note) of every figure of the run."""
    first = source_edges(table, "v(csl)")[0]
    start = waveform.mean(table.time, table["rated"], first.start - QUIET,
                          first.start)
    if start <= 0:
        raise WaveformError(f"rated: static current {start:.4g} A is not "
                            "positive")
    band = SETTLED * start
    measured = {trace.name: spikes(table, trace, band) for trace in TRACES}

    rated = {spike.output: spike for spike in measured["rated"]}
    current = rated["fall"].static
    lines = [("i_static_ua", 1e6 * current, "output high"),
             ("i_static_low_ua", 1e6 * rated["rise"].static, "output low")]
    for trace in TRACES:
        for spike in measured[trace.name]:
            side = "above" if spike.deviation >= 0 else "below"
            size = abs(spike.deviation)
            if trace.name.startswith("kit_"):
                load = trace.name[len("kit_"):]
                stem = f"kit_inv_{spike.output}_{load}"
                lines.append((f"{stem}_ua", 1e6 * size, side))
                lines.append((stem, size / current, side))
            else:
                lines.append((f"i_max_{spike.output}_{trace.name}",
                              size / spike.static, side))
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):

    try:
        folder = waveform.run_folder(arguments)
        table = waveform.read(folder / "spike.txt", COLUMNS)
        lines = figures(table)
    except WaveformError as error:
        print(f"spike_measure: {error}", file=sys.stderr)
        return 1
    for name, value, note in lines:
        print(f"{name} = {value:.5f}  {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
