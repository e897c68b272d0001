# ------------------------------------------------------------------------------
# zolin/characterise.py    Liberty of the slices from extracted netlists
# ------------------------------------------------------------------------------
#   python -m zolin.characterise OUT_DIR [--jobs N] [--lib LIB_DIR]

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "zolin.limits.toml"
CONFIG = ROOT / "signoff" / "zolin.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "lef"

# Input slew between the library's slew thresholds, and output load
SLEWS = (0.05e-9, 0.2e-9, 0.5e-9, 1.2e-9, 3.0e-9, 8.0e-9)
LOADS = (2e-15, 6e-15, 15e-15, 35e-15, 80e-15)

# Each edge is given its ramp and this long again before the next starts,
# and its output must have settled in the last tenth of that window
EDGE_WINDOW = {"tt": 16e-9, "ss": 32e-9}
LEAD = 0.5e-9
SETTLED = 0.02          # of the swing
STEP_SHARE = 0.25       # of the ramp, the longest simulator step
LONGEST_STEP = 10e-12
PROBE_HZ = 1e6

# Logic cells: function, timing sense and the library that holds them
LOGIC = {
    "csl_inv_x1":  ("!A", "negative_unate", "csl"),
    "csl_buf_x2":  ("A",  "positive_unate", "csl"),
    "csl2cmos_x1": ("A",  "positive_unate", "cmos"),
}
BIAS_LINES = ("VBP", "VBC")
OTHERS = ("csl_bias_ref", "csl_tap", "csl_fill_1", "csl_fill_2", "csl_fill_4",
          "csl_fill_8")
LIBRARIES = {"csl": "zolin_{corner}", "cmos": "zolin_csl2cmos_{corner}"}

# Kit corner libraries of the models, as signoff names them
MODEL_LIBS = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
              ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"),
              ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_{process}"))


class CharacteriseError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass
class Levels:
    """Drive levels of a CSL input, and the reference stage's own levels."""
    low: float
    high: float
    vol: float
    voh: float
    vth: float

    @property
    def swing(self):
        return self.voh - self.vol


@dataclass(frozen=True)
class Thresholds:
    """Volts at which a library's delays and slews are read."""
    input: float
    output: float
    lower: float
    upper: float


@dataclass
class Cell:
    name: str
    area: float
    static: dict = field(default_factory=dict)          # state: current
    output: tuple = ()                                  # V_OL, V_OH
    pins: dict = field(default_factory=dict)            # pin: (rise, fall) F
    tables: dict = field(default_factory=dict)          # kind: 5 x 5 s


# ------------------------------------------------------------------------------
# Corners, levels and thresholds
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{limits}: {error}") from error
    found = {}
    for entry in table.get("corner", ()):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"],
                                          float(entry["vdd"]), float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise CharacteriseError(f"{limits}: corner without {error}") from error
    if set(found) != {"tt", "ss"}:
        raise CharacteriseError(f"{limits}: corners {sorted(found)} are not tt and ss")
    return found


def drive_levels(vdd, config=CONFIG):
    """The CSL input levels that signoff drives, from the cells' levels key."""
    table = tomllib.loads(Path(config).read_text())
    seen = set()
    for entry in table.get("cell", ()):
        if entry.get("name") in LOGIC:
            seen.add(tuple(str(one) for one in entry["levels"]["A"]))
    if len(seen) != 1:
        raise CharacteriseError(f"{config}: the logic cells' input levels differ: {sorted(seen)}")
    return tuple(_level(one, vdd) for one in seen.pop())


def _level(text, vdd):
    match = re.fullmatch(r"\s*([0-9.]+)\s*(?:\*\s*vdd\s*)?", text)
    if not match:
        raise CharacteriseError(f"level {text!r} is not a number or a share of vdd")
    return float(match[1]) * (vdd if "vdd" in text else 1)


def thresholds(kind, levels, vdd):
    swing_lower = levels.vol + 0.2 * levels.swing
    swing_upper = levels.vol + 0.8 * levels.swing
    if kind == "csl":
        return Thresholds(levels.vth, levels.vth, swing_lower, swing_upper)
    return Thresholds(levels.vth, 0.5 * vdd, 0.2 * vdd, 0.8 * vdd)


def percentages(threshold, levels, vdd):
    """Liberty's threshold percentages as signoff reads them: an input's
    share of the span it is driven over, an output's share of VDD. The
    one pair of slew thresholds is set for the outputs."""
    span = levels.high - levels.low
    return {"input": 100 * (threshold.input - levels.low) / span,
            "output": 100 * threshold.output / vdd,
            "lower": 100 * threshold.lower / vdd,
            "upper": 100 * threshold.upper / vdd}


def ramp_time(slew, threshold, vdd):
    """Whole ramp between the drive levels that crosses the slew thresholds'
    shares of the drive span in the slew."""
    return slew * vdd / (threshold.upper - threshold.lower)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(corner, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    values = {"process": corner.process, "res": corner.res, "cap": corner.cap}
    lines = [f".lib {models / name} {section.format(**values)}" for name, section in MODEL_LIBS]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include cells.spice",
              "vdd vdd 0 {vdd}", "vbias vdd dbias 0", "xbias dbias 0 vbp vbc csl_bias_ref"]
    return "\n".join(lines) + "\n"


def levels_deck(corner, pdk_root, low, high):
    """x1 levels and threshold with four x1 loads, as the levels bench."""
    loads = "\n".join(f"xl{index} y l{index} vdd 0 vbp vbc csl_inv_x1" for index in range(4))
    return f"""levels of the reference stage
{header(corner, pdk_root)}vin a 0 {low!r}
xdut a y vdd 0 vbp vbc csl_inv_x1
{loads}
.control
set num_threads = 1
set numdgt = 9
option noinit
op
echo "figure voh $&v(y)"
echo "figure vbp $&v(vbp)"
echo "figure vbc $&v(vbc)"
echo "figure bias $&i(vbias)"
alter vin dc = {high!r}
op
echo "figure vol $&v(y)"
dc vin 0 {corner.vdd:g} 1m
let above = v(y) - v(a)
meas dc vth find v(a) when above = 0 fall = 1
echo "figure vth $&vth"
.endc
.end
"""


def static_deck(corner, pdk_root, low, high, bias):
    """Each cell's own supply current at both input levels, and the pin
    capacitance of its bias lines at 1 MHz with the other line held."""
    lines = ["static currents and bias pin capacitance", header(corner, pdk_root).rstrip()]
    lines.append(f"vin a 0 {low!r}")
    for cell in LOGIC:
        lines += [f"vs_{cell} vdd d_{cell} 0", f"x_{cell} a y_{cell} d_{cell} 0 vbp vbc {cell}"]
    for cell in OTHERS[1:]:
        lines += [f"vs_{cell} vdd d_{cell} 0", f"x_{cell} d_{cell} 0 vbp vbc {cell}"]
    lines += [f"vhp hp 0 {bias[0]!r}", f"vhc hc 0 {bias[1]!r}"]
    for cell in (*LOGIC, *OTHERS):
        for line in ("vbp", "vbc"):
            held = {"vbp": "hp", "vbc": "hc", line: f"n{line}_{cell}"}
            lines.append(f"va{line}_{cell} {'hp' if line == 'vbp' else 'hc'} "
                         f"n{line}_{cell} dc 0 ac 1")
            ports = f"{held['vbp']} {held['vbc']}"
            if cell in LOGIC:
                lines.append(f"xa{line}_{cell} 0 ya{line}_{cell} vdd 0 {ports} {cell}")
            else:
                lines.append(f"xa{line}_{cell} vdd 0 {ports} {cell}")
    control = [".control", "set num_threads = 1", "set numdgt = 9", "option noinit"]
    for state, level in (("low", low), ("high", high)):
        control += [f"alter vin dc = {level!r}", "op"]
        control += [f'echo "figure {cell}.{state} $&i(vs_{cell})"' for cell in LOGIC]
        control += [f'echo "figure {cell}.y_{state} $&v(y_{cell})"' for cell in LOGIC]
        if state == "low":
            control += [f'echo "figure {cell}.low $&i(vs_{cell})"' for cell in OTHERS[1:]]
    control.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
    for cell in (*LOGIC, *OTHERS):
        for line in ("vbp", "vbc"):
            control += [f"let c_{line}_{cell} = -real(imag(i(va{line}_{cell}))) / "
                        f"(2 * pi * {PROBE_HZ:g})",
                        f'echo "figure {cell}.{line} $&c_{line}_{cell}"']
    return "\n".join(lines + control + [".endc", ".end", ""])


def edge_window(corner, ramp):
    return EDGE_WINDOW[corner.name] + ramp


def edge_deck(corner, pdk_root, cell, levels, threshold, slew, load):
    """A rising then a falling input edge, the output on its load."""
    ramp = ramp_time(slew, threshold, corner.vdd)
    window = edge_window(corner, ramp)
    rise_at, fall_at = LEAD, LEAD + window
    stop = LEAD + 2 * window
    step = min(LONGEST_STEP, STEP_SHARE * ramp)
    source = (f"pwl(0 {levels.low!r} {rise_at!r} {levels.low!r} {rise_at + ramp!r} "
              f"{levels.high!r} {fall_at!r} {levels.high!r} {fall_at + ramp!r} {levels.low!r})")
    return f"""edges of {cell}, slew {slew:g} s, load {load:g} F
{header(corner, pdk_root)}vin a 0 {source}
vcell vdd dcell 0
xdut a y dcell 0 vbp vbc {cell}
cload y 0 {load!r}
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option noinit method=gear
tran {step!r} {stop!r} 0 {step!r}
let ia = -i(vin)
wrdata edges.txt v(a) v(y) ia
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^figure (\S+) (\S*)$", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def figures(log, names):
    found = {}
    for name, value in FIGURE.findall(log):
        if not NUMBER.fullmatch(value):
            raise CharacteriseError(f"figure {name} is not a number: {value!r}")
        if name in found:
            raise CharacteriseError(f"figure {name} is given twice")
        found[name] = float(value)
    if missing := [name for name in names if name not in found]:
        raise CharacteriseError(f"no figure {', '.join(missing)}")
    return found


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no waveform {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or [one.lower() for one in rows[0]] != ["time", *names]:
        raise CharacteriseError(f"{path}: columns are not time {' '.join(names)}")
    try:
        values = [[float(one) for one in row] for row in rows[1:]]
    except ValueError as error:
        raise CharacteriseError(f"{path}: {error}") from error
    if len(values) < 2 or any(len(row) != len(names) + 1 for row in values):
        raise CharacteriseError(f"{path}: rows are short or missing")
    return [list(column) for column in zip(*values)]


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop) at which values pass level in the sense given."""
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            return time[index - 1] + share * (time[index] - time[index - 1])
    sense = "rise" if rising else "fall"
    raise CharacteriseError(f"the waveform does not {sense} through {level:.4g} V "
                            f"between {start:.4g} s and {stop:.4g} s")


def settled(time, values, start, stop, share, swing):
    """Whether values keep within share of the swing over the last tenth of the window."""
    tail = [value for moment, value in zip(time, values)
            if stop - 0.1 * (stop - start) <= moment <= stop]
    return bool(tail) and max(tail) - min(tail) <= share * swing


def edge_figures(time, a, y, sense, threshold, window, swing, lead=LEAD):
    """Delay and transition of the output edge in each of two windows from
    lead on; the input moves once in each, in either order."""
    results = {}
    for number in range(2):
        start, stop = lead + number * window, lead + (number + 1) * window
        inside = [value for moment, value in zip(time, a) if start <= moment <= stop]
        if len(inside) < 2:
            raise CharacteriseError(f"no input samples between {start:.4g} s and {stop:.4g} s")
        input_rising = inside[-1] > inside[0]
        output_rising = input_rising == (sense == "positive_unate")
        if not settled(time, y, start, stop, SETTLED, swing):
            raise CharacteriseError(f"the output has not settled by {stop:.4g} s")
        at_input = crossing(time, a, threshold.input, input_rising, start, stop)
        at_output = crossing(time, y, threshold.output, output_rising, at_input, stop)
        first, second = ((threshold.lower, threshold.upper) if output_rising
                         else (threshold.upper, threshold.lower))
        begin = crossing(time, y, first, output_rising, start, stop)
        end = crossing(time, y, second, output_rising, begin, stop)
        edge = "rise" if output_rising else "fall"
        if f"cell_{edge}" in results:
            raise CharacteriseError(f"both windows hold an output {edge}")
        results[f"cell_{edge}"] = at_output - at_input
        results[f"{edge}_transition"] = end - begin
    return results


def table(done, name, kind):
    """Rows over input slew, columns over load, of one figure of one cell."""
    rows = []
    for slew in SLEWS:
        row = []
        for load in LOADS:
            point = done.get((name, slew, load))
            if point is None or kind not in point:
                raise CharacteriseError(f"{name}: no {kind} at a slew of {slew:g} s "
                                        f"and a load of {load:g} F")
            row.append(point[kind])
        rows.append(row)
    return rows


def pin_charge(time, current, start, stop):
    """Charge drawn through the input source between start and stop."""
    charge = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            charge += 0.5 * (current[index - 1] + current[index]) * (right - left)
    return charge


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, text, cells):
    for cell in cells:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            raise CharacteriseError(f"{EXTRACTED / cell}.spice is missing; run signoff "
                                    "extract first")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" \
        / ".spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"{spiceinit} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (*folder.glob("*.txt"), *folder.glob("*.log")):
        stale.unlink()
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text("".join(
        (EXTRACTED / f"{cell}.spice").read_text() for cell in cells))
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / "run.log").read_text()
    if result.returncode or re.search(r"^error|failed|no such vector|measure.*out of interval",
                                      text, re.IGNORECASE | re.MULTILINE):
        raise CharacteriseError(f"ngspice failed in {folder}, see run.log")
    return text


def check_ports():
    for cell in (*LOGIC, *OTHERS):
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run signoff extract first")
        ports = "A Y VDD VSS VBP VBC" if cell in LOGIC else "VDD VSS VBP VBC"
        if not re.search(rf"^\.subckt\s+{cell}\s+{ports}\s*$", path.read_text(),
                         re.IGNORECASE | re.MULTILINE):
            raise CharacteriseError(f"{path}: ports of {cell} are not {ports}")


def area(cell):
    text = (LEF / f"{cell}.lef").read_text()
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"lef/{cell}.lef has no SIZE")
    return float(match[1]) * float(match[2])


def characterise_corner(corner, out, jobs, pdk_root):
    low, high = drive_levels(corner.vdd)
    found = figures(run(out / "levels", levels_deck(corner, pdk_root, low, high),
                        ("csl_bias_ref", "csl_inv_x1")),
                    ("voh", "vol", "vth", "vbp", "vbc", "bias"))
    levels = Levels(low, high, found["vol"], found["voh"], found["vth"])
    if not levels.vol < levels.vth < levels.voh:
        raise CharacteriseError(f"{corner.name}: V_TH {levels.vth:.4g} V is not between "
                                f"{levels.vol:.4g} V and {levels.voh:.4g} V")

    names = [f"{cell}.{state}" for cell in LOGIC for state in ("low", "high", "y_low", "y_high")]
    names += [f"{cell}.{line}" for cell in (*LOGIC, *OTHERS) for line in ("vbp", "vbc")]
    names += [f"{cell}.low" for cell in OTHERS[1:]]
    static = figures(run(out / "static", static_deck(corner, pdk_root, low, high,
                                                     (found["vbp"], found["vbc"])),
                         ("csl_bias_ref", *LOGIC, *OTHERS[1:])), names)

    cells = {name: Cell(name, area(name)) for name in (*LOGIC, *OTHERS)}
    for name, cell in cells.items():
        if name in LOGIC:
            cell.static = {"!A": static[f"{name}.low"], "A": static[f"{name}.high"]}
            levels_out = sorted((static[f"{name}.y_low"], static[f"{name}.y_high"]))
            cell.output = tuple(levels_out)
        elif name == "csl_bias_ref":
            cell.static = {"": found["bias"]}
        else:
            cell.static = {"": static[f"{name}.low"]}
        for line in ("vbp", "vbc"):
            value = static[f"{name}.{line}"]
            cell.pins[line.upper()] = (value, value)

    points = [(name, slew, load) for name in LOGIC for slew in SLEWS for load in LOADS]
    kinds = {name: LOGIC[name][2] for name in LOGIC}

    def one(point):
        name, slew, load = point
        threshold = thresholds(kinds[name], levels, corner.vdd)
        window = edge_window(corner, ramp_time(slew, threshold, corner.vdd))
        folder = out / name / f"slew_{slew * 1e12:g}ps_load_{load * 1e15:g}ff"
        run(folder, edge_deck(corner, pdk_root, name, levels, threshold, slew, load),
            ("csl_bias_ref", name))
        time, a, y, current = read_columns(folder / "edges.txt", ("v(a)", "v(y)", "ia"))
        swing = corner.vdd if kinds[name] == "cmos" else levels.swing
        result = edge_figures(time, a, y, LOGIC[name][1], threshold, window, swing)
        result["charge_rise"] = pin_charge(time, current, LEAD, LEAD + window)
        result["charge_fall"] = -pin_charge(time, current, LEAD + window, LEAD + 2 * window)
        return point, result

    with ThreadPoolExecutor(jobs) as pool:
        done = dict(pool.map(one, points))
    for name in LOGIC:
        cell = cells[name]
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            cell.tables[kind] = table(done, name, kind)
        middle = done[(name, SLEWS[len(SLEWS) // 2], LOADS[len(LOADS) // 2])]
        cell.pins["A"] = (middle["charge_rise"] / (high - low),
                          middle["charge_fall"] / (high - low))
    return levels, cells


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def _values(rows, scale):
    return ", \\\n".join(
        f'{" " * 16}"{", ".join(f"{scale * value:.5f}" for value in row)}"' for row in rows)


def liberty(kind, corner, levels, cells, commit):
    name = LIBRARIES[kind].format(corner=corner.name)
    threshold = thresholds(kind, levels, corner.vdd)
    share = {key: f"{value:.3f}" for key, value in
             percentages(threshold, levels, corner.vdd).items()}
    members = [cell for cell in cells.values()
               if (cell.name in LOGIC and LOGIC[cell.name][2] == kind)
               or (cell.name not in LOGIC and kind == "csl")]
    lines = [
        f"/* {name}.lib, written by zolin/characterise.py (make liberty) at {commit}",
        f"   from extracted netlists, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.",
        f"   Delays run from V_TH {levels.vth:.4f} V at the input to "
        + ("V_TH at the output." if kind == "csl" else "50 % of VDD at the output.")
        + f"\n   Output slews run between {threshold.lower:.4f} V and {threshold.upper:.4f} V"
        + (f", 20 % and 80 % of the CSL swing\n   {levels.vol:.4f} V to {levels.voh:.4f} V."
           if kind == "csl" else ", 20 % and 80 % of VDD.")
        + f"\n   Inputs are straight ramps from {levels.low:.4f} V to {levels.high:.4f} V; an"
        + "\n   input threshold is a share of that span, an output threshold a share of VDD."
        + "\n   Leakage power is the cell's own static supply current times VDD. */",
        f"library ({name}) {{",
        '  delay_model : table_lookup ;',
        '  time_unit : "1ns" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1uA" ;',
        '  pulling_resistance_unit : "1kohm" ;',
        '  leakage_power_unit : "1nW" ;',
        '  capacitive_load_unit (1, pf) ;',
        f'  nom_process : 1 ;',
        f'  nom_voltage : {corner.vdd:g} ;',
        f'  nom_temperature : {corner.temp:g} ;',
        f'  operating_conditions ({corner.name}) {{',
        '    process : 1 ;',
        f'    voltage : {corner.vdd:g} ;',
        f'    temperature : {corner.temp:g} ;',
        '  }',
        f'  default_operating_conditions : {corner.name} ;',
        f'  voltage_map (VDD, {corner.vdd:g}) ;',
        '  voltage_map (VSS, 0) ;',
        f'  input_threshold_pct_rise : {share["input"]} ;',
        f'  input_threshold_pct_fall : {share["input"]} ;',
        f'  output_threshold_pct_rise : {share["output"]} ;',
        f'  output_threshold_pct_fall : {share["output"]} ;',
        f'  slew_lower_threshold_pct_rise : {share["lower"]} ;',
        f'  slew_lower_threshold_pct_fall : {share["lower"]} ;',
        f'  slew_upper_threshold_pct_rise : {share["upper"]} ;',
        f'  slew_upper_threshold_pct_fall : {share["upper"]} ;',
        '  slew_derate_from_library : 1 ;',
        '  default_cell_leakage_power : 0 ;',
        '  default_fanout_load : 1 ;',
        '  default_inout_pin_cap : 0 ;',
        '  default_input_pin_cap : 0 ;',
        '  default_output_pin_cap : 0 ;',
        '  default_leakage_power_density : 0 ;',
        f'  default_max_transition : {1e9 * SLEWS[-1]:g} ;',
        '  lu_table_template (delay_5x5) {',
        '    variable_1 : input_net_transition ;',
        '    variable_2 : total_output_net_capacitance ;',
        f'    index_1 ("{", ".join(f"{1e9 * one:g}" for one in SLEWS)}") ;',
        f'    index_2 ("{", ".join(f"{1e12 * one:g}" for one in LOADS)}") ;',
        '  }',
    ]
    for cell in members:
        if cell.output:
            lines += [f"  output_voltage ({cell.name}_Y) {{",
                      f"    vol : {cell.output[0]:.4f} ;", f"    voh : {cell.output[1]:.4f} ;",
                      "    vomin : 0 ;", f"    vomax : {corner.vdd:g} ;", "  }"]
    for cell in members:
        lines += _cell(cell, corner)
    lines.append("}")
    return name, "\n".join(lines) + "\n"


def _cell(cell, corner):
    power = lambda current: f"{1e9 * current * corner.vdd:.4f}"
    states = cell.static
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:.4f} ;"]
    if cell.name not in LOGIC:
        lines.append("    dont_use : true ;")
    average = sum(states.values()) / len(states)
    lines.append(f"    cell_leakage_power : {power(average)} ;")
    for when, current in states.items():
        if when:
            lines += ["    leakage_power () {", f'      when : "{when}" ;',
                      f"      value : {power(current)} ;", "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD ;", "      pg_type : primary_power ;",
              "    }", "    pg_pin (VSS) {", "      voltage_name : VSS ;",
              "      pg_type : primary_ground ;", "    }"]
    for line in BIAS_LINES:
        lines += [f"    pin ({line}) {{",
                  f"      direction : {'input' if cell.name in LOGIC else 'inout'} ;",
                  '      related_power_pin : "VDD" ;', '      related_ground_pin : "VSS" ;',
                  f"      capacitance : {1e12 * max(cell.pins[line]):.6f} ;", "    }"]
    if cell.name in LOGIC:
        function, sense, _ = LOGIC[cell.name]
        rise, fall = cell.pins["A"]
        lines += ["    pin (A) {", "      direction : input ;",
                  '      related_power_pin : "VDD" ;', '      related_ground_pin : "VSS" ;',
                  f"      capacitance : {1e12 * max(rise, fall):.6f} ;",
                  f"      rise_capacitance : {1e12 * rise:.6f} ;",
                  f"      fall_capacitance : {1e12 * fall:.6f} ;", "    }",
                  "    pin (Y) {", "      direction : output ;",
                  '      related_power_pin : "VDD" ;', '      related_ground_pin : "VSS" ;',
                  f'      function : "{function}" ;',
                  f"      output_voltage : {cell.name}_Y ;",
                  f"      max_capacitance : {1e12 * LOADS[-1]:g} ;",
                  "      timing () {", '        related_pin : "A" ;',
                  f"        timing_sense : {sense} ;", "        timing_type : combinational ;"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += [f"        {kind} (delay_5x5) {{", "          values ( \\",
                      _values(cell.tables[kind], 1e9) + " \\", "          ) ;", "        }"]
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if result.returncode:
        raise CharacteriseError("git gives no commit")
    return f"commit {result.stdout.strip()}" + (" with changes" if dirty else "")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m zolin.characterise")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lib", type=Path, default=ROOT / "lib")
    parser.add_argument("--corner", action="append", choices=("tt", "ss"))
    options = parser.parse_args(arguments)
    if "PDK_ROOT" not in os.environ:
        raise CharacteriseError("PDK_ROOT is not set")

    check_ports()
    commit = commit_name()
    options.lib.mkdir(parents=True, exist_ok=True)
    for name, corner in corners().items():
        if options.corner and name not in options.corner:
            continue
        levels, cells = characterise_corner(corner, options.out / name, options.jobs,
                                            os.environ["PDK_ROOT"])
        for kind in LIBRARIES:
            library, text = liberty(kind, corner, levels, cells, commit)
            (options.lib / f"{library}.lib").write_text(text)
            print(f"characterise: wrote {options.lib / library}.lib")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
