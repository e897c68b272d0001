# ------------------------------------------------------------------------------
# zolin/timingcheck.py    Liberty against the static bench and an x1 chain
# ------------------------------------------------------------------------------
#   python -m zolin.timingcheck leakage STATIC_SIM_OUTPUT LIB...
#   python -m zolin.timingcheck chain OUT_DIR LIB [--corner tt] [--pending FILE]
#
# A chain edge that misses is a listed miss when FILE holds the row
# timing:chain:CORNER:EDGE; a listed edge that meets its tolerance fails.
#
# STATIC_SIM_OUTPUT is what 'signoff sim signoff/zolin.toml static' prints.

import argparse
import os
import re
import sys
from pathlib import Path

from zolin import characterise, liberty
from zolin.characterise import CharacteriseError
from zolin.liberty import LibertyError

LEAKAGE_TOLERANCE = 0.05     # of the bench's current times VDD
CHAIN_TOLERANCE = 0.25       # of the chain's delay
STAGES = 5
MEASURED = 3                 # stage whose delay is compared, from 1
FANOUT = 4
STATES = {"!A": "low", "A": "high"}

LINE = re.compile(r"^static (\w+) temp=(-?[\d.]+): (.*)$", re.MULTILINE)
PAIR = re.compile(r"^(\w+)=([-+]?[\d.]+(?:[eE][-+]?\d+)?)$")


class CheckError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Leakage against the static bench
# ------------------------------------------------------------------------------

def static_currents(text):
    """{(corner, temp): {figure: uA}} from the bench's printed lines."""
    found = {}
    for corner, temp, rest in LINE.findall(text):
        figures = {}
        for part in rest.split(", "):
            match = PAIR.match(part.strip())
            if not match:
                raise CheckError(f"static {corner} {temp}: unreadable figure {part!r}")
            figures[match[1]] = float(match[2])
        key = (corner, float(temp))
        if key in found:
            raise CheckError(f"static {corner} {temp} is printed twice")
        found[key] = figures
    if not found:
        raise CheckError("the static bench printed no figures")
    return found


def leakage_rows(library, currents):
    """Liberty's leakage of each state against the bench's current times VDD."""
    corner = library.one("operating_conditions")
    name, vdd, temp = corner.name, corner.number("voltage"), corner.number("temperature")
    if (name, temp) not in currents:
        raise CheckError(f"the static bench has no run at {name} and {temp:g} C")
    bench = currents[(name, temp)]
    unit = _power_unit(library)
    rows = []
    for cell in library.all("cell"):
        states = {group.attributes.get("when"): group.number("value")
                  for group in cell.all("leakage_power")}
        if not states:
            continue
        for when, state in STATES.items():
            key = f"{cell.name}_{state}_ua"
            if when not in states:
                raise CheckError(f"{cell.name}: Liberty has no leakage when {when}")
            if key not in bench:
                raise CheckError(f"the static bench gives no {key}")
            table = states[when] * unit
            expected = bench[key] * 1e-6 * vdd
            rows.append((name, cell.name, when, table, expected,
                         abs(table / expected - 1) <= LEAKAGE_TOLERANCE))
    return rows


def _power_unit(library):
    text = library.attributes.get("leakage_power_unit", "")
    units = {"1nW": 1e-9, "1uW": 1e-6, "1pW": 1e-12, "1mW": 1e-3}
    if text not in units:
        raise CheckError(f"leakage_power_unit {text!r} is not read")
    return units[text]


# ------------------------------------------------------------------------------
# Delay against a chain
# ------------------------------------------------------------------------------

def chain_deck(corner, pdk_root, levels, ramp, window):
    """An ideal edge into x1 stages, each loaded by the next and FANOUT - 1 more."""
    lines = [f"x1 chain at {corner.name}", characterise.header(corner, pdk_root).rstrip(),
             f"vin s0 0 pwl(0 {levels.low!r} {characterise.LEAD!r} {levels.low!r} "
             f"{characterise.LEAD + ramp!r} {levels.high!r} {characterise.LEAD + window!r} "
             f"{levels.high!r} {characterise.LEAD + window + ramp!r} {levels.low!r})"]
    for stage in range(1, STAGES + 1):
        lines.append(f"xs{stage} s{stage - 1} s{stage} vdd 0 vbp vbc csl_inv_x1")
        for extra in range(1, FANOUT):
            lines.append(f"xl{stage}_{extra} s{stage} l{stage}_{extra} vdd 0 vbp vbc csl_inv_x1")
    waves = " ".join(f"v(s{stage})" for stage in range(STAGES + 1))
    lines += [".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames",
              "option noinit method=gear",
              f"tran 5p {characterise.LEAD + 2 * window!r} 0 5p",
              f"wrdata chain.txt {waves}", ".endc", ".end", ""]
    return "\n".join(lines)


def chain_rows(library, time, nodes, threshold, window, swing):
    """Delay of the measured stage against the table at its measured input
    slew and FANOUT times the library's x1 input capacitance."""
    cell = library.one("cell", "csl_inv_x1")
    load = FANOUT * cell.one("pin", "A").number("capacitance")
    timing = cell.one("pin", "Y").one("timing")
    before = characterise.edge_figures(time, nodes[MEASURED - 1], nodes[MEASURED - 1],
                                       "positive_unate", threshold, window, swing)
    stage = characterise.edge_figures(time, nodes[MEASURED - 1], nodes[MEASURED],
                                      "negative_unate", threshold, window, swing)
    rows = []
    for edge, slew_edge in (("rise", "fall"), ("fall", "rise")):
        slew = 1e9 * before[f"{slew_edge}_transition"]
        table = liberty.lookup(liberty.table(library, timing, f"cell_{edge}"), slew, load)
        simulated = 1e9 * stage[f"cell_{edge}"]
        rows.append((edge, slew, load, table, simulated,
                     abs(table / simulated - 1) <= CHAIN_TOLERANCE))
    return rows


def listed(path):
    """Keys of the project's own timing rows in a pending file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error}") from error
    return {line.split()[0] for line in text.splitlines()
            if line.startswith("timing:") and line.split()}


def verdicts(corner, rows, pending):
    """(line, failed) for each chain row, with the listed misses."""
    out = []
    for edge, slew, load, table, simulated, ok in rows:
        key = f"timing:chain:{corner}:{edge}"
        text = f"{edge:<6}{slew:9.4f}{load:9.4f}{table:10.4f}{simulated:10.4f}"
        if ok and key in pending:
            out.append((text + f"  within {CHAIN_TOLERANCE:.0%}: remove the row {key}", True))
        elif ok:
            out.append((text, False))
        elif key in pending:
            out.append((text + f"  over {CHAIN_TOLERANCE:.0%}, listed as {key}", False))
        else:
            out.append((text + f"  over {CHAIN_TOLERANCE:.0%}", True))
    return out


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m zolin.timingcheck")
    parser.add_argument("what", choices=("leakage", "chain"))
    parser.add_argument("source", type=Path)
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pending", type=Path)
    options = parser.parse_args(arguments)

    failed = False
    if options.what == "leakage":
        try:
            currents = static_currents(options.source.read_text())
        except OSError as error:
            raise CheckError(f"{options.source}: {error}") from error
        print(f"{'corner':<7}{'cell':<13}{'state':<6}{'Liberty nW':>11}{'bench nW':>11}")
        for path in options.libraries:
            for name, cell, when, table, expected, ok in leakage_rows(liberty.read(path),
                                                                      currents):
                failed |= not ok
                print(f"{name:<7}{cell:<13}{when:<6}{1e9 * table:11.1f}{1e9 * expected:11.1f}"
                      + ("" if ok else f"  over {LEAKAGE_TOLERANCE:.0%}"))
        return 1 if failed else 0

    if "PDK_ROOT" not in os.environ:
        raise CheckError("PDK_ROOT is not set")
    corner = characterise.corners()[options.corner]
    library = liberty.read(options.libraries[0])
    levels = _levels(library, corner)
    threshold = characterise.thresholds("csl", levels, corner.vdd)
    window = characterise.EDGE_WINDOW[corner.name]
    ramp = characterise.ramp_time(0.2e-9, threshold, corner.vdd)
    folder = options.source / corner.name
    characterise.run(folder, chain_deck(corner, os.environ["PDK_ROOT"], levels, ramp, window),
                     ("csl_bias_ref", "csl_inv_x1"))
    names = [f"v(s{stage})" for stage in range(STAGES + 1)]
    time, *nodes = characterise.read_columns(folder / "chain.txt", names)
    pending = listed(options.pending) if options.pending else set()
    rows = chain_rows(library, time, nodes, threshold, window, levels.swing)
    print(f"chain of x1 at {corner.name}")
    print(f"{'edge':<6}{'slew ns':>9}{'load pF':>9}{'table ns':>10}{'chain ns':>10}")
    for text, miss in verdicts(corner.name, rows, pending):
        failed |= miss
        print(text)
    return 1 if failed else 0


def _levels(library, corner):
    """The drive levels and the x1 levels that the library's header states."""
    low, high = characterise.drive_levels(corner.vdd)
    share = {key: library.number(f"{key}_threshold_pct_rise") / 100
             for key in ("input", "output")}
    lower = library.number("slew_lower_threshold_pct_rise") / 100 * corner.vdd
    upper = library.number("slew_upper_threshold_pct_rise") / 100 * corner.vdd
    vol = (4 * lower - upper) / 3
    voh = vol + (upper - lower) / 0.6
    vth = low + share["input"] * (high - low)
    return characterise.Levels(low, high, vol, voh, vth)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CheckError, CharacteriseError, LibertyError) as error:
        print(f"timingcheck: {error}", file=sys.stderr)
        sys.exit(1)
