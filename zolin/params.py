# ------------------------------------------------------------------------------
# zolin/params.py    device parameters of the model fitted to SG13G2
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zolin.design import REFERENCE
from zolin.stages import StageSize, drain_report

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "params" / "sg13g2_lv.toml"

CORNERS = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
TEMPS = (-40, 27, 125)

# Strong inversion around every corner's slice current, 6.7 uA at ss and
# 125 C to 28 uA at ff and -40 C
WINDOW = (5e-6, 30e-6)
SWEEP_STEP = 0.5e-6

# The slope factor is read at the window's geometric mean with the source
# raised above the bulk
SOURCE_STEPS = [0.02 * step for step in range(16)]

# Drain junction: a 3 x 3 grid of area and perimeter per finger, and the
# drain voltage from 0.1 V to the top of the swing
AREA_SCALES = (0.5, 1.0, 2.0)
PERIMETER_SCALES = (0.5, 1.0, 2.0)
DRAIN_POINTS = 9
TOP_OF_SWING = REFERENCE["k"]
PROBE_HZ = 1e6

# M_L in triode with its gate at the top of the swing, as at V_OL
TRIODE_TOP = 0.2
TRIODE_STEP = 0.005


class ParamsError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # nmos or pmos
    width: float     # one finger, um
    length: float
    junction: bool   # its drain can be C_CS


def devices(size=None):
    """The four devices of the x1 stage, one finger each as extracted."""
    size = size or StageSize()
    return (Device("ML", "nmos", size.wl, size.ll, False),
            Device("MD", "nmos", size.wd, size.ld, False),
            Device("MP", "pmos", size.wp / 2, size.lp, True),
            Device("MC", "pmos", size.wc / 2, size.lc, True))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def junction_base(device):
    """Drain area and perimeter of one finger's shared drain strip."""
    report = drain_report(StageSize(source="single" if device.name == "MP"
                                    else "cascode"))
    fingers = 2
    return report.y.area_um2 / fingers, report.y.perimeter_um / fingers


def deck(device, corner, temp):
    vdd = CORNERS[corner]
    low, high = WINDOW
    netlist = [f"params: {device.name} sg13_lv_{device.kind} at {corner}, "
               f"{temp} C",
               f".lib cornerMOSlv.lib mos_{corner}",
               f".temp {temp}"]
    if device.kind == "nmos":
        netlist += ["vb b 0 0", "iin 0 g 10u", "vs s 0 0"]
        sweep = f"0 {SOURCE_STEPS[-1]} {SOURCE_STEPS[1]}"
    else:
        netlist += [f"vb b 0 {vdd}", "iin g 0 10u", f"vs s 0 {vdd}"]
        sweep = f"{vdd} {vdd - SOURCE_STEPS[-1]:.6g} {-SOURCE_STEPS[1]}"
    netlist.append(f"xm g g s b sg13_lv_{device.kind} w={device.width}u "
                   f"l={device.length}u ng=1")
    control = [".control", "set num_threads = 1", "set wr_singlescale",
               "option noinit",
               f"dc iin {low / 2:.6g} {2 * high:.6g} {SWEEP_STEP:.6g}",
               "wrdata saturation.txt v(g) v(s)",
               f"alter iin dc = {math.sqrt(low * high):.6g}",
               f"dc vs {sweep}",
               "wrdata body.txt v(g) v(s)"]
    if device.name == "ML":
        netlist += [f"vgt gt 0 {TOP_OF_SWING * vdd:.6g}", "vdt dt 0 0",
                    f"xt dt gt 0 b sg13_lv_nmos w={device.width}u "
                    f"l={device.length}u ng=1"]
        control += [f"dc vdt 0 {TRIODE_TOP} {TRIODE_STEP}",
                    "let current = -i(vdt)",
                    "wrdata triode.txt current"]
    if device.junction:
        netlist += _junction_netlist(device)
        control += _junction_control(device, vdd)
    return "\n".join(netlist + control + [".endc", ".end", ""])


def _junction_netlist(device):
    area, perimeter = junction_base(device)
    lines = [".param vdrain = 0.1"]
    for i, a in enumerate(AREA_SCALES):
        for j, p in enumerate(PERIMETER_SCALES):
            tag = f"{i}{j}"
            ad = area * a
            pd = perimeter * p
            lines.append(f"vd{tag} d{tag} 0 dc {{vdrain}} ac 1")
            lines.append(f"xj{tag} d{tag} b b b sg13_lv_pmos w={device.width}u "
                         f"l={device.length}u ng=1 ad={ad:.6g}p as={ad:.6g}p "
                         f"pd={pd:.6g}u ps={pd:.6g}u")
    return lines


def _junction_control(device, vdd):
    top = TOP_OF_SWING * vdd
    points = [0.1 + (top - 0.1) * k / (DRAIN_POINTS - 1)
              for k in range(DRAIN_POINTS)]
    tags = [f"{i}{j}" for i in range(len(AREA_SCALES))
            for j in range(len(PERIMETER_SCALES))]
    lines = []
    for voltage in points:
        lines += [f"alterparam vdrain = {voltage:.6f}", "reset",
                  f"ac lin 1 {PROBE_HZ} {PROBE_HZ}"]
        for tag in tags:
            lines.append(f"let c = imag(i(vd{tag})) / (2 * pi * {PROBE_HZ})")
            lines.append(f'echo "junction {voltage:.6f} {tag} $&c"')
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_one(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" \
        / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # ngspice's progress lines on stderr carry no newline, so they are kept
    # out of the log that the junction lines are read from
    with open(folder / "run.log", "w") as log, \
            open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=err, env=env)
    check_log((folder / "run.log").read_text()
              + (folder / "run.err").read_text(), result.returncode, folder)


def check_log(text, returncode, folder):
    """ngspice exits with 0 after a failed measurement or a missing vector."""
    if returncode or re.search(r"error|failed|no such vector", text,
                               re.IGNORECASE):
        raise ParamsError(f"ngspice failed in {folder}, see run.log and "
                          "run.err")


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def line(xs, ys):
    """Least-squares line; slope, intercept and rms residual."""
    if len(xs) < 3:
        raise ParamsError(f"{len(xs)} points, a line needs at least 3")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise ParamsError("every point at the same abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    intercept = mean_y - slope * mean_x
    residual = math.sqrt(sum((y - slope * x - intercept) ** 2
                             for x, y in zip(xs, ys)) / count)
    return slope, intercept, residual


def read_columns(path, columns):
    rows = []
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"{path}: {error}") from None
    for number, raw in enumerate(text.splitlines(), 1):
        if not raw.strip():
            continue
        try:
            values = [float(field) for field in raw.split()]
        except ValueError:
            raise ParamsError(f"{path}:{number}: '{raw.strip()}' is not "
                              "numbers") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise ParamsError(f"{path}:{number}: expected {columns} finite "
                              "numbers")
        rows.append(values)
    if not rows:
        raise ParamsError(f"{path}: no rows")
    return rows


def fit_square_law(currents, overdrives, window=WINDOW):
    """V_t and beta/n from sqrt(I) against |V_GS| inside the window."""
    low, high = window
    points = [(v, math.sqrt(i)) for i, v in zip(currents, overdrives)
              if low - 1e-12 <= i <= high + 1e-12]
    if not points:
        raise ParamsError("no point of the curve lies in the current window "
                          f"{low * 1e6:g} uA to {high * 1e6:g} uA")
    slope, intercept, residual = line(*zip(*points))
    if slope <= 0:
        raise ParamsError("sqrt(I) does not rise with the gate voltage")
    mean = sum(root for _, root in points) / len(points)
    return -intercept / slope, 2 * slope ** 2, residual / mean, len(points)


def fit_slope_factor(sources, gates):
    slope, _, residual = line(sources, gates)
    if slope <= 1:
        raise ParamsError(f"slope factor {slope:.3f} is not above 1")
    return slope, residual


def fit_junction(samples):
    """C = c_area * AD + c_perimeter * PD + c_fixed, by least squares.

    samples: (area um2, perimeter um, capacitance F)."""
    if len(samples) < 4:
        raise ParamsError(f"{len(samples)} junction samples, need 4")
    matrix = [[0.0] * 3 for _ in range(3)]
    vector = [0.0] * 3
    for area, perimeter, capacitance in samples:
        row = (area, perimeter, 1.0)
        for i in range(3):
            vector[i] += row[i] * capacitance
            for j in range(3):
                matrix[i][j] += row[i] * row[j]
    solution = _solve(matrix, vector)
    residual = math.sqrt(sum(
        (c - solution[0] * a - solution[1] * p - solution[2]) ** 2
        for a, p, c in samples) / len(samples))
    return solution[0], solution[1], solution[2], residual


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    scale = max(abs(value) for row in matrix for value in row)
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) <= 1e-9 * scale:
            raise ParamsError("junction samples do not separate area and "
                              "perimeter")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[col])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def read_junction(log, device):
    area, perimeter = junction_base(device)
    by_tag = {}
    for raw in log.splitlines():
        if not raw.startswith("junction "):
            continue
        fields = raw.split()
        if len(fields) != 4:
            raise ParamsError(f"unparsed junction line '{raw}'")
        try:
            capacitance = float(fields[3])
        except ValueError:
            raise ParamsError(f"unparsed junction line '{raw}'") from None
        by_tag.setdefault(fields[2], []).append(abs(capacitance))
    expected = {f"{i}{j}" for i in range(len(AREA_SCALES))
                for j in range(len(PERIMETER_SCALES))}
    if set(by_tag) != expected or any(len(v) != DRAIN_POINTS
                                      for v in by_tag.values()):
        raise ParamsError(f"junction lines incomplete: {sorted(by_tag)}")
    samples = []
    for i, a in enumerate(AREA_SCALES):
        for j, p in enumerate(PERIMETER_SCALES):
            values = by_tag[f"{i}{j}"]
            average = (sum(values) - (values[0] + values[-1]) / 2) \
                / (len(values) - 1)
            samples.append((area * a, perimeter * p, average))
    return fit_junction(samples)


def fit_triode(drains, currents, vt, n, gate):
    """beta of I = beta ((V_GS - V_t) V_DS - n V_DS^2 / 2), V_t and n held."""
    drive = gate - vt
    if drive <= 0:
        raise ParamsError(f"gate {gate} V is not above V_t {vt} V")
    shapes = [drive * v - n * v * v / 2 for v in drains]
    points = [(f, i) for f, i, v in zip(shapes, currents, drains)
              if 0 < v < drive / n]
    if len(points) < 3:
        raise ParamsError(f"{len(points)} triode points below saturation")
    beta = sum(f * i for f, i in points) / sum(f * f for f, _ in points)
    mean = sum(i for _, i in points) / len(points)
    residual = math.sqrt(sum((i - beta * f) ** 2 for f, i in points)
                         / len(points))
    return beta, residual / mean


def fit_device(folder, device, vdd):
    saturation = read_columns(folder / "saturation.txt", 3)
    body = read_columns(folder / "body.txt", 3)
    if device.kind == "nmos":
        currents = [row[0] for row in saturation]
        gates = [row[1] - row[2] for row in saturation]
        sources = [row[0] for row in body]
        levels = [row[1] for row in body]
    else:
        currents = [row[0] for row in saturation]
        gates = [row[2] - row[1] for row in saturation]
        sources = [vdd - row[0] for row in body]
        levels = [vdd - row[1] for row in body]
    vt, beta_over_n, residual_law, points = fit_square_law(currents, gates)
    slope_factor, residual_n = fit_slope_factor(sources, levels)
    beta = beta_over_n * slope_factor
    squares = device.width / device.length
    result = {"vt": vt, "n": slope_factor, "kp_ua": 1e6 * beta / squares,
              "w": device.width, "l": device.length, "points": points,
              "residual_sqrt": residual_law, "residual_n_mv": 1e3 * residual_n}
    if device.name == "ML":
        triode = read_columns(folder / "triode.txt", 2)
        beta_triode, residual = fit_triode(
            [row[0] for row in triode], [row[1] for row in triode], vt,
            slope_factor, TOP_OF_SWING * vdd)
        result.update({"kp_triode_ua": 1e6 * beta_triode / squares,
                       "residual_triode": residual})
    if device.junction:
        log = (folder / "run.log").read_text()
        c_area, c_perimeter, c_fixed, residual = read_junction(log, device)
        result.update({"ca_ff_um2": c_area * 1e15,
                       "cp_ff_um": c_perimeter * 1e15,
                       "c_fixed_ff": c_fixed * 1e15,
                       "residual_c_af": residual * 1e18})
    return result


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

FIELDS = ("vt", "n", "kp_ua", "w", "l", "points", "residual_sqrt",
          "residual_n_mv")
TRIODE_FIELDS = ("kp_triode_ua", "residual_triode")
JUNCTION_FIELDS = ("ca_ff_um2", "cp_ff_um", "c_fixed_ff", "residual_c_af")
HEADER = """\
# ------------------------------------------------------------------------------
# sg13g2_lv.toml    model parameters of the x1 stage's devices
# ------------------------------------------------------------------------------
# Generated by zolin/params.py (make params) from ngspice DC and AC runs of
# the kit's sg13_lv_nmos and sg13_lv_pmos; never edited by hand.
# vt, n and kp_ua (beta per square, uA/V^2) are fitted to sqrt(I) against
# |V_GS| of the diode-connected device between {low:g} uA and {high:g} uA, and n
# to the gate against the source at {middle:.4g} uA. residual_sqrt is the rms
# residual of sqrt(I) over its mean, residual_n_mv that of the gate.
# ca_ff_um2 and cp_ff_um are the drain junction per area and per perimeter,
# averaged from 0.1 V to {top:g} VDD on the drain, and c_fixed_ff what does
# not scale with AD and PD (overlap and gate edge). kp_triode_ua is M_L's
# beta per square in triode, V_DS up to {triode:g} V with the gate at {top:g} VDD,
# V_t and n held at the saturation fit.
"""


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.5g}" if "e" not in f"{value:.5g}" else f"{value:.4e}"


def write_table(results, path):
    low, high = WINDOW
    lines = [HEADER.format(low=low * 1e6, high=high * 1e6,
                           middle=math.sqrt(low * high) * 1e6,
                           top=TOP_OF_SWING, triode=TRIODE_TOP).rstrip("\n"), "",
             "[window]", f"low_ua  = {_format(low * 1e6)}",
             f"high_ua = {_format(high * 1e6)}"]
    for (corner, temp, name), values in results:
        lines += ["", "[[device]]", f'corner = "{corner}"', f"temp   = {temp}",
                  f'name   = "{name}"']
        for field in FIELDS + TRIODE_FIELDS + JUNCTION_FIELDS:
            if field in values:
                lines.append(f"{field:<14} = {_format(values[field])}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def load(path=TABLE):
    """Parameters by (corner, temp, device); missing or garbled files fail."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"{path}: {error}") from None
    rows = table.get("device")
    if not isinstance(rows, list) or not rows:
        raise ParamsError(f"{path}: no [[device]] entries")
    names = {device.name: device for device in devices()}
    found = {}
    for row in rows:
        key = (row.get("corner"), row.get("temp"), row.get("name"))
        if key[0] not in CORNERS or key[1] not in TEMPS or key[2] not in names:
            raise ParamsError(f"{path}: unknown entry {key}")
        if key in found:
            raise ParamsError(f"{path}: {key} given twice")
        wanted = FIELDS + (JUNCTION_FIELDS if names[key[2]].junction else ()) \
            + (TRIODE_FIELDS if key[2] == "ML" else ())
        for field in wanted:
            value = row.get(field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ParamsError(f"{path}: {key} {field} = {value!r} is not "
                                  "a finite number")
        for field in ("n", "kp_ua", "w", "l"):
            if row[field] <= 0:
                raise ParamsError(f"{path}: {key} {field} is not positive")
        found[key] = {field: row[field] for field in wanted}
    missing = [(c, t, d) for c in CORNERS for t in TEMPS for d in names
               if (c, t, d) not in found]
    if missing:
        raise ParamsError(f"{path}: no entry for {missing[0]} and "
                          f"{len(missing) - 1} more")
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def fit_all(jobs_list, out, jobs):
    """Fits of (corner, temp, device) jobs, each run in its own folder."""
    def one(job):
        corner, temp, device = job
        folder = out / "run" / f"{corner}_{temp}_{device.name}"
        run_one(folder, deck(device, corner, temp))
        return (corner, temp, device.name), fit_device(folder, device,
                                                       CORNERS[corner])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, jobs_list))


def build(out, jobs):
    jobs_list = [(corner, temp, device) for corner in CORNERS
                 for temp in TEMPS for device in devices()]
    results = fit_all(jobs_list, out, jobs)
    for (corner, temp, name), values in results:
        line_text = (f"{corner} {temp:>4} C {name}: vt {values['vt']:.4f} V, "
                     f"n {values['n']:.3f}, kp {values['kp_ua']:.1f} uA/V2, "
                     f"residual {100 * values['residual_sqrt']:.2f} % and "
                     f"{values['residual_n_mv']:.2f} mV")
        if "ca_ff_um2" in values:
            line_text += (f"; junction {values['ca_ff_um2']:.3f} fF/um2, "
                          f"{values['cp_ff_um']:.3f} fF/um, residual "
                          f"{values['residual_c_af']:.2f} aF")
        print(line_text)
    write_table(results, out / "sg13g2_lv.toml")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zolin.params")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "params")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("params: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        build(options.out, options.jobs)
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
