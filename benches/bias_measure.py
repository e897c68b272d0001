#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/bias_measure.py    start-up and step figures of bias.sp
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zolin import waveform
from zolin.waveform import WaveformError

BAND    = 0.007      # V, start-up band of VBP and VBC
LATE    = 1e-6       # s, ringing counted from this long after the step
TRUST   = 1e-6       # s, quiet tail that a figure needs to be trusted
SETTLED = 0.01       # share of the step that counts as quiet

# Runs of bias.sp, in the order of its loops. Start-up on a line of one
# slice is bias_start; on 400 slices it is bias_start_block.
START_RUNS = tuple(f"start_{count}_{ramp}_{held}" for count in (1, 400)
                   for ramp in ("10n", "10u") for held in ("vss", "vdd"))
STEP_RUNS  = ("step_1_up", "step_1_down", "step_400_up", "step_400_down",
              "step_small_up", "step_small_down")

# An unsettled step response is given the whole step, and an unsettled
# start-up the whole run after the ramp, so that neither can pass.
UNSETTLED_SHARE = 1.0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def start_figures(folder, run):
    table = waveform.read(folder / f"{run}.txt", ("v(vdd)", "v(vbp)", "v(vbc)"))
    settling = waveform.start_time(table.time, table["v(vdd)"],
                                   (table["v(vbp)"], table["v(vbc)"]),
                                   BAND, TRUST)
    name = "bias_start" if run.startswith("start_1_") else "bias_start_block"
    if not settling.trusted:
        note(run, "VBP or VBC still moves in the last "
                  f"{1e6 * TRUST:g} us; the whole run is given")
        return [(name, 1e6 * settling.window)]
    return [(name, 1e6 * settling.time)]


def step_figures(folder, run):
    table = waveform.read(folder / f"{run}.txt", ("v(drive)", "v(vbp)"))
    response = waveform.step_response(table.time, table["v(drive)"],
                                      table["v(vbp)"], LATE, SETTLED, TRUST)
    if not response.trusted:
        note(run, "VBP still moves in the last "
                  f"{1e6 * TRUST:g} us; the whole step is given")
        return [("bias_overshoot", UNSETTLED_SHARE),
                ("bias_ringing", UNSETTLED_SHARE)]
    return [("bias_overshoot", response.overshoot),
            ("bias_ringing", response.ringing)]


def note(run, text):
    print(f"bias_measure: {run}: {text}", file=sys.stderr)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    try:
        folder = waveform.run_folder(arguments)
    except WaveformError as error:
        note("run", error)
        return 1

    failed = False
    for runs, measure in ((START_RUNS, start_figures), (STEP_RUNS, step_figures)):
        for run in runs:
            try:
                figures = measure(folder, run)
            except WaveformError as error:
                note(run, error)
                failed = True
                continue
            for name, value in figures:
                print(f"{name} = {value:.5f}  {run}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
