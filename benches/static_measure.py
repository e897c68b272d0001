#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/static_measure.py    static current spread of static.sp
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zolin import waveform
from zolin.waveform import WaveformError

HEADER = ("cell", "state", "current")
STATES = ("low", "high")


class StaticError(ValueError):
    pass


def read(path):
    """Currents in A by cell and input state, from the deck's table."""
    path = Path(path)
    if not path.is_file():
        raise StaticError(f"table not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip()]
    if not lines or tuple(lines[0]) != HEADER:
        raise StaticError(f"{path}: first line is not '{' '.join(HEADER)}'")

    currents = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3 or fields[1] not in STATES:
            raise StaticError(f"{path}:{number}: unreadable line "
                              f"'{' '.join(fields)}'")
        cell, state, text = fields
        try:
            value = float(text)
        except ValueError:
            raise StaticError(f"{path}:{number}: unreadable current "
                              f"'{text}'") from None
        if not math.isfinite(value) or value <= 0:
            raise StaticError(f"{path}:{number}: {cell} draws {value} A "
                              f"with its input {state}")
        if state in currents.setdefault(cell, {}):
            raise StaticError(f"{path}:{number}: {cell} with its input "
                              f"{state} is given twice")
        currents[cell][state] = value

    if not currents:
        raise StaticError(f"{path} holds no currents")
    for cell, states in currents.items():
        missing = [state for state in STATES if state not in states]
        if missing:
            raise StaticError(f"{path}: {cell} has no current with its "
                              f"input {missing[0]}")
    return currents


def spread_pct(low, high):
    """Difference of the two states over the smaller, in %."""
    return 100 * abs(high - low) / min(low, high)


def main(arguments):

    try:
        currents = read(waveform.run_folder(arguments) / "static.txt")
    except (StaticError, WaveformError) as error:
        print(f"static_measure: {error}", file=sys.stderr)
        return 1
    for cell, states in currents.items():
        print(f"{cell}_low_ua = {1e6 * states['low']:.5f}")
        print(f"{cell}_high_ua = {1e6 * states['high']:.5f}")
        print(f"{cell}_pct = {spread_pct(states['low'], states['high']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
