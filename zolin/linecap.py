# ------------------------------------------------------------------------------
# zolin/linecap.py    bias line capacitance, bench step against cell sum
# ------------------------------------------------------------------------------
#   python -m zolin.linecap SIGNOFF_SIM_DIR OUT_DIR [--jobs N]
#
# SIGNOFF_SIM_DIR is the folder that 'signoff sim signoff/zolin.toml bias
# --out SIGNOFF_SIM_DIR' wrote.

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zolin import benchparam, characterise
from zolin.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"
SLICES = 400
TOLERANCE = 0.20       # of the hand sum, the issue's bound
FREQUENCY = 1e6        # Hz, of the cells' AC runs
STEP_AT = 100e-9       # s, the bench's step_at
LINES = ("vbp", "vbc")
POINTS = ("tt_temp_-40", "tt_temp_27", "tt_temp_125",
          "ss_temp_-40", "ss_temp_27", "ss_temp_125")

# Cells on the line, with the ports of their extracted subcircuits
CELLS = {
    "csl_inv_x1":   "0 y_{name} vdd 0 {vbp} {vbc}",
    "csl_tap":      "vdd 0 {vbp} {vbc}",
    "csl_fill_8":   "vdd 0 {vbp} {vbc}",
    "csl_fill_1":   "vdd 0 {vbp} {vbc}",
    "csl_fill_2":   "vdd 0 {vbp} {vbc}",
    "csl_fill_4":   "vdd 0 {vbp} {vbc}",
    "csl_bias_ref": "vdd 0 {vbp} {vbc}",
}



class LineCapError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The bench's own drive puts its charge on VBP; a second drive of the same
# shape does it on VBC. Each step is read 1 ps after its pulse has ended.
LINE_CONTROL = """\
.param charge_c = 0
vdrivec drivec 0 pulse(0 {charge_c / 100p} {step_at} 1p 1p 99p 1)
gdrivec 0 vbc drivec 0 1

.control
set num_threads = 1
set numdgt = 9
option noinit method=gear reltol=1e-6

op
echo "figure vbp_v $&v(vbp)"
echo "figure vbc_v $&v(vbc)"
destroy all

foreach line 1 2
  if $line = 1
    alterparam polarity = 1
    alterparam charge_c = 0
    set name = vbp
  else
    alterparam polarity = 0
    alterparam charge_c = 0.14p
    set name = vbc
  end
  reset
  tran 10p 101n 0 1n
  meas tran before find v($name) at=99.99n
  meas tran after  find v($name) at=100.102n
  let moved = after - before
  echo "figure step_$name $&moved"
  destroy all
end
.endc

.end
"""

CELLS_CONTROL = """\
.control
set num_threads = 1
set numdgt = 9
ac lin 1 {frequency} {frequency}
{lets}
.endc

.end
"""


def header(run_deck):
    """Corner, temperature, supply and cells of a bench deck that signoff wrote."""
    lines = run_deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[:index + 1]) + "\n"
    raise LineCapError("the bench deck includes no cells.spice")


def line_deck(run_deck):
    """The bench's netlist with the two charge steps in place of its runs."""
    lines = run_deck.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise LineCapError(f"the bench deck holds {len(starts)} control blocks, not one")
    return "\n".join(lines[:starts[0]]) + "\n" + LINE_CONTROL


def cells_deck(run_deck, vbp, vbc):
    """One of each cell with an AC source on one line and the other held."""
    lines = [header(run_deck).rstrip(),
             f"vdd vdd 0 {{vdd}}", f"vbp vbp 0 {vbp!r}", f"vbc vbc 0 {vbc!r}"]
    lets = []
    for cell, ports in CELLS.items():
        for line in LINES:
            name = f"{line}_{cell}"
            held = {"vbp": "vbp", "vbc": "vbc", line: f"n_{name}"}
            lines.append(f"v{name} {line} n_{name} dc 0 ac 1")
            lines.append(f"x{name} {ports.format(name=name, **held)} {cell}")
            lets.append(f"let c_{name} = -real(imag(i(v{name}))) / (2 * pi * {FREQUENCY:g})")
            lets.append(f'echo "figure {name} $&c_{name}"')
    return "\n".join(lines) + "\n\n" + CELLS_CONTROL.format(
        frequency=f"{FREQUENCY:g}", lets="\n".join(lets))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(log, names):
    """{name: value} of the 'figure' lines of an ngspice log; every name once."""
    try:
        return characterise.figures(log, names)
    except CharacteriseError as error:
        raise LineCapError(str(error)) from error


def step_capacitance(charge, moved):
    """Charge over the voltage it moved a line by; the move must follow the charge."""
    if not (math.isfinite(moved) and moved * charge > 0):
        raise LineCapError(f"a charge of {charge:g} C moved the line by {moved:g} V")
    return charge / moved


def counts(deck=BENCH, slices=SLICES):
    """Cells on the bench's line as the bench computes them."""
    gaps = benchparam.evaluate(deck, "gaps", slices=slices)
    return {"csl_inv_x1":   slices,
            "csl_tap":      benchparam.evaluate(deck, "taps", slices=slices),
            "csl_fill_8":   benchparam.evaluate(deck, "fills", slices=slices),
            "csl_fill_1":   gaps,
            "csl_fill_2":   gaps,
            "csl_fill_4":   gaps,
            "csl_bias_ref": 1}


def hand_sum(per_cell, count):
    """Sum of count times capacitance over the cells; both name the same cells."""
    if set(per_cell) != set(count):
        raise LineCapError(f"cells {sorted(per_cell)} and counts {sorted(count)} differ")
    return sum(count[cell] * per_cell[cell] for cell in count)


def within(bench, hand, tolerance=TOLERANCE):
    if hand <= 0 or bench <= 0:
        raise LineCapError(f"capacitances {bench:g} F and {hand:g} F are not both positive")
    return abs(bench / hand - 1) <= tolerance


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, deck):
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^Error|failed!", text, re.MULTILINE):
        raise LineCapError(f"ngspice failed in {folder}, see {log}")
    return text


def point(sim, out, name, charge):
    source = sim / "spec" / "bias" / name
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for one in ("run.sp", "cells.spice"):
        if not (source / one).is_file():
            raise LineCapError(f"{source} holds no {one}")
    shutil.copy(source / "cells.spice", folder)
    kit = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder)
    run_deck = (source / "run.sp").read_text()

    (folder / "line.sp").write_text(line_deck(run_deck))
    line = figures(ngspice(folder, "line.sp"),
                   ("vbp_v", "vbc_v", "step_vbp", "step_vbc"))
    (folder / "cells.sp").write_text(cells_deck(run_deck, line["vbp_v"], line["vbc_v"]))
    names = [f"{one}_{cell}" for cell in CELLS for one in LINES]
    cells = figures(ngspice(folder, "cells.sp"), names)

    result = {"vbp_v": line["vbp_v"], "vbc_v": line["vbc_v"]}
    count = counts()
    for one in LINES:
        per_cell = {cell: cells[f"{one}_{cell}"] for cell in CELLS}
        result[one] = {"bench": step_capacitance(charge, line[f"step_{one}"]),
                       "hand": hand_sum(per_cell, count),
                       "cells": per_cell}
    return result


def table(results):
    rows = [f"{'point':<14} {'line':<4} {'bench pF':>9} {'hand pF':>9} {'ratio':>6}  "
            + "  ".join(f"{cell} fF" for cell in CELLS)]
    failed = False
    for name, result in results.items():
        for one in LINES:
            bench, hand = result[one]["bench"], result[one]["hand"]
            ok = within(bench, hand)
            failed |= not ok
            rows.append(f"{name:<14} {one:<4} {1e12 * bench:9.2f} {1e12 * hand:9.2f} "
                        f"{bench / hand:6.3f}  "
                        + "  ".join(f"{1e15 * result[one]['cells'][cell]:.2f}"
                                    for cell in CELLS)
                        + ("" if ok else f"  outside {TOLERANCE:.0%}"))
    return "\n".join(rows), failed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m zolin.linecap")
    parser.add_argument("sim", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    charge = benchparam.evaluate(BENCH, "charge")
    if benchparam.evaluate(BENCH, "step_at") != STEP_AT:
        raise LineCapError(f"the bench's step_at is not {STEP_AT:g} s, as the reads assume")
    with ThreadPoolExecutor(options.jobs) as pool:
        done = dict(zip(POINTS, pool.map(
            lambda name: point(options.sim, options.out, name, charge), POINTS)))
    text, failed = table(done)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LineCapError, benchparam.BenchParamError) as error:
        print(f"linecap: {error}", file=sys.stderr)
        sys.exit(1)
