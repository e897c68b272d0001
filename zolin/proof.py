# ------------------------------------------------------------------------------
# zolin/proof.py    margins of x1 over the operating temperatures
# ------------------------------------------------------------------------------
#   python -m zolin.proof VALUES_CSV... [--limits FILE]
#
# Each VALUES_CSV is a spec/values.csv that signoff wrote: the library's run
# (-40, 27 and 125 C) and 'signoff sim signoff/zolin.toml levels --at
# temp=0,85' (0 and 85 C).

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zolin.limits.toml"
FIGURES = ("nm_h", "nm_l", "swing")
CORNERS = ("tt", "ss")
TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)
SAMPLED = (-40.0, 0.0, 85.0, 125.0)
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\w+) temp=(-?\d+(?:\.\d+)?)(, 3sigma of (\d+) samples)?$")


class ProofError(ValueError):
    pass


def limits(path=LIMITS):
    """{figure: least value} of the specification's rows."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProofError(f"{path}: {error}") from error
    found = {}
    for row in table.get("spec", ()):
        if row.get("name") in FIGURES:
            if "min" not in row:
                raise ProofError(f"{path}: row {row['name']} has no min")
            found[row["name"]] = float(row["min"])
    if missing := [name for name in FIGURES if name not in found]:
        raise ProofError(f"{path}: no row {', '.join(missing)}")
    return found


def read(paths):
    """{(figure, sampled, corner, temp): value}. A sampled figure is the
    lower of the two bounds that signoff prints, mean less three sigma."""
    found, bounds = {}, {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                rows = list(csv.reader(handle))
        except OSError as error:
            raise ProofError(f"{path}: {error}") from error
        if not rows or rows[0] != HEADER:
            raise ProofError(f"{path}: not a values.csv of signoff")
        for number, row in enumerate(rows[1:], 2):
            if len(row) != len(HEADER):
                raise ProofError(f"{path}:{number}: {len(row)} fields")
            name, where, value = row[:3]
            sampled = name.endswith("_3sigma")
            figure = name[:-len("_3sigma")] if sampled else name
            if figure not in FIGURES:
                continue
            match = WHERE.match(where)
            if not match or bool(match[3]) != sampled:
                raise ProofError(f"{path}:{number}: unparsed place {where!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise ProofError(f"{path}:{number}: {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise ProofError(f"{path}:{number}: {value} is not finite")
            key = (figure, sampled, match[1], float(match[2]))
            if sampled:
                bounds.setdefault(key, []).append(number_value)
                continue
            if key in found:
                raise ProofError(f"{path}:{number}: {name} at {where} is given twice")
            found[key] = number_value
    for key, values in bounds.items():
        if len(values) != 2:
            raise ProofError(f"{key[0]}_3sigma at {key[2]} {key[3]:g} C has "
                             f"{len(values)} bounds, not two")
        found[key] = min(values)
    return found


def table(values, least):
    """Rows of (corner, temp, {(figure, sampled): (value, margin)}); a
    required figure that is missing fails."""
    rows = []
    missing = []
    for corner in CORNERS:
        for temp in TEMPS:
            cells = {}
            for figure in FIGURES:
                for sampled in (False, True):
                    if sampled and temp not in SAMPLED:
                        continue
                    key = (figure, sampled, corner, temp)
                    if key not in values:
                        missing.append(f"{figure}{'_3sigma' if sampled else ''} at "
                                       f"{corner} {temp:g} C")
                        continue
                    cells[(figure, sampled)] = (values[key], values[key] - least[figure])
            rows.append((corner, temp, cells))
    if missing:
        raise ProofError("no figure " + "; ".join(missing))
    return rows


def worst(rows):
    """{(figure, sampled): (corner, temp, margin)} of the least margin."""
    found = {}
    for corner, temp, cells in rows:
        for key, (_, margin) in cells.items():
            if key not in found or margin < found[key][2]:
                found[key] = (corner, temp, margin)
    return found


def missed(rows):
    """Temperatures at which any figure misses its limit, coldest first."""
    return sorted({temp for _, temp, cells in rows
                   for _, margin in cells.values() if margin < 0})


def report(rows, least):
    columns = [(figure, sampled) for figure in FIGURES for sampled in (False, True)]
    names = {key: key[0].upper() + (" 3s" if key[1] else "")
             for key in columns}
    lines = [f"limits (the specification's): "
             + ", ".join(f"{figure} at least {least[figure]:g} V" for figure in FIGURES),
             "values in V, margins in mV; 3s is the mean less three sigma of 30 samples",
             f"{'corner':<7}{'temp':>6}  " + "".join(f"{names[key]:>17}" for key in columns)]
    for corner, temp, cells in rows:
        text = []
        for key in columns:
            if key in cells:
                value, margin = cells[key]
                text.append(f"{value:8.4f} {1e3 * margin:+7.1f}" + ("!" if margin < 0 else " "))
            else:
                text.append(f"{'-':>16} ")
        lines.append(f"{corner:<7}{temp:>6g}  " + "".join(text))
    for key, (corner, temp, margin) in worst(rows).items():
        lines.append(f"worst {names[key]:<7} {temp:g} C at {corner}, margin {1e3 * margin:+.1f} mV")
    temps = missed(rows)
    lines.append("missed at: " + (", ".join(f"{temp:g} C" for temp in temps) if temps
                                 else "no temperature"))
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m zolin.proof")
    parser.add_argument("values", nargs="+", type=Path)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(arguments)
    least = limits(options.limits)
    rows = table(read(options.values), least)
    print(report(rows, least))
    return 1 if missed(rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ProofError as error:
        print(f"proof: {error}", file=sys.stderr)
        sys.exit(1)
