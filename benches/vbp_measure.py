#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/vbp_measure.py    bias-line figures of vbp.sp
# ------------------------------------------------------------------------------
"""Figures of the two events of vbp.sp, outputs falling and outputs rising.

Each event starts at the input edge t0, the last sample before the block
input leaves its level, and lasts until the next edge or the end of the run.
Over that window, with I the supply current of a static slice:

    step_mv       largest |VBP(t) - VBP(t0)| from t0 on
    settle_ns     time from t0 after which VBP stays within 7 mV of its
                  final value, the value at the window's end (0 if it never
                  leaves)
    i_step_pct    largest |I(t) - I(t0)| / I(t0) from t0 on, in %
    i_settle_pct  the same from t0 + 2 ns on
    vbc_step_mv   largest |VBC(t) - VBC(t0)| from t0 on

The current figures are printed for both static slices, input low and input
high. An event whose VBP leaves 0.5 mV of its final value in the last 0.3 us
of its window has shown no final value, and its settle_ns is the whole
window, so that it cannot pass.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zolin import waveform
from zolin.waveform import WaveformError

WAVES  = "vbp.txt"
STATIC = (("input_low", "i(vstaticlow)"), ("input_high", "i(vstatichigh)"))
COLUMNS = ("v(a)", "v(vbp)", "v(vbc)") + tuple(column for _, column in STATIC)

BAND  = 0.007      # V, settling band of VBP
LATE  = 2e-9       # s, i_settle_pct counted from this long after t0
QUIET = 0.5e-3     # V, band of VBP over the last part of an event
TRUST = 0.3e-6     # s, last part of an event that must be quiet

# The input rises first, so the block's outputs fall first.
EVENTS = (("outputs_falling", True), ("outputs_rising", False))


@dataclass(frozen=True)
class Event:
    step: float
    settle: float
    vbc_step: float
    currents: tuple
    window: float
    trusted: bool


@dataclass(frozen=True)
class Current:
    name: str
    step: float
    settle: float


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def event(table, begin, end):
    """Figures of the event from sample begin to sample end."""
    time = table.time[begin:end + 1]
    start, stop = time[0], time[-1]
    window = stop - start
    if window < LATE + TRUST:
        raise WaveformError(f"event at {start:.6g} s lasts {window:.3g} s, "
                            f"under the {LATE + TRUST:.3g} s needed")

    def column(name):
        return table[name][begin:end + 1]

    def largest(values, start):
        return abs(waveform.excursion(time, values, values[0], start, stop))

    vbp = column("v(vbp)")
    final = vbp[-1]
    settled = waveform.last_exit(time, vbp, final, BAND, start)
    quiet = waveform.last_exit(time, vbp, final, QUIET, start)
    trusted = quiet <= stop - TRUST

    currents = []
    for name, probe in STATIC:
        current = column(probe)
        if current[0] <= 0:
            raise WaveformError(f"static slice {name} draws {current[0]:.3g} "
                                f"A at {start:.6g} s")
        currents.append(Current(name, largest(current, start) / current[0],
                                largest(current, start + LATE) / current[0]))

    return Event(step=largest(vbp, start),
                 settle=settled - start if trusted else window,
                 vbc_step=largest(column("v(vbc)"), start),
                 currents=tuple(currents), window=window, trusted=trusted)


def events(path):
    table = waveform.read(path, COLUMNS)
    found = waveform.edges(table.time, table["v(a)"])
    rising = [edge.rising for edge in found]
    if rising != [expected for _, expected in EVENTS]:
        order = " ".join("rise" if edge else "fall" for edge in rising)
        raise WaveformError(f"{path}: input edges are '{order}', not a rise "
                            "and then a fall")
    if found[0].index == 0:
        raise WaveformError(f"{path}: input moves from the first sample, so "
                            "there is no value before the event")
    ends = [edge.index for edge in found[1:]] + [len(table.time) - 1]
    return [(name, event(table, edge.index, end))
            for (name, _), edge, end in zip(EVENTS, found, ends)]


def note(text):
    print(f"vbp_measure: {text}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):

    try:
        measured = events(waveform.run_folder(arguments) / WAVES)
    except WaveformError as error:
        note(error)
        return 1

    for name, figures in measured:
        if not figures.trusted:
            note(f"{name}: VBP still moves by more than {1e3 * QUIET:g} mV "
                 f"in the last {1e6 * TRUST:g} us; the whole event is given")
        print(f"step_mv = {1e3 * figures.step:.5f}  {name}")
        print(f"settle_ns = {1e9 * figures.settle:.5f}  {name}")
        for current in figures.currents:
            print(f"i_step_pct = {100 * current.step:.5f}  {name} "
                  f"{current.name}")
            print(f"i_settle_pct = {100 * current.settle:.5f}  {name} "
                  f"{current.name}")
        print(f"vbc_step_mv = {1e3 * figures.vbc_step:.5f}  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
