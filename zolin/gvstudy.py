# ------------------------------------------------------------------------------
# zolin/gvstudy.py    Gv study: extracted variants against the model
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from zolin import cells, model, params, stages
from zolin.model import ModelError
from zolin.stages import StageSize

ROOT = Path(__file__).resolve().parent.parent
POINTS = model.POINTS
LEVELS = ("vol", "vil", "vih", "vth", "nm_h", "nm_l")
DYNAMIC = ("tau_f", "tau_r", "i_rise", "i_fall")
QUANTITIES = LEVELS + DYNAMIC
EDGE = ("edge_tau_f", "edge_tau_r")
FIGURES = ("voh", "current", "vol", "vil", "vih", "vth", "nm_h", "nm_l",
           "cload_ff", "cload_high_ff", "cload_low_ff", "tau_f_ps", "tau_r_ps", "i_max_rise_in",
           "i_max_fall_in")
KIT = ("kit_i_max_rise_out", "kit_i_max_fall_out", "x1_tau_f_ps",
       "x1_tau_r_ps", "x1_i_max_rise_in", "x1_i_max_fall_in")

# Written in doc/gv_study.rst, Section 3, before the first comparison: an
# absolute error in V for the levels, a ratio of model to simulation for
# the rest
LEVEL_TOLERANCE = {"vol": 0.010, "vil": 0.025, "vih": 0.025, "vth": 0.025,
                   "nm_h": 0.025, "nm_l": 0.025}
RATIO_TOLERANCE = {"tau_f": (0.80, 1.25), "tau_r": (0.80, 1.25),
                   "i_rise": (0.67, 1.5), "i_fall": (0.67, 1.5)}
BENCH_OF = {"tau_f": "tau_f_ps", "tau_r": "tau_r_ps",
            "i_rise": "i_max_rise_in", "i_fall": "i_max_fall_in"}


def variants():
    """(prefix of its figures, Gv, source form) of every variant."""
    found = []
    for source in (stages.SINGLE, stages.CASCODE):
        for gain in cells.GAINS:
            name = cells.gv_name(gain, source)
            found.append((name.removeprefix("csl_inv_"), gain, source))
    return found


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_values(*paths):
    """Figures by (name, corner, temp) from values.csv files of signoff."""
    wanted = {f"{prefix}_{figure}" for prefix, _, _ in variants()
              for figure in FIGURES} | set(KIT)
    found = {}
    for path in paths:
        model.read_rows(path, wanted, found)
    missing = [(name, corner, temp) for name in sorted(wanted)
               for corner, temp in POINTS
               if (name, corner, temp) not in found]
    if missing:
        raise ModelError(f"{', '.join(map(str, paths))}: no {missing[0][0]} "
                         f"at {missing[0][1]} temp={missing[0][2]}, and "
                         f"{len(missing) - 1} more missing")
    return found


def diode_fits(out, jobs):
    """M_D fitted at every variant's length, at tt and ss."""
    lengths = {gain: StageSize(gv=float(gain)).ld for gain in cells.GAINS}
    size = StageSize()
    jobs_list = [(corner, temp,
                  params.Device(f"MD{gain}", "nmos", size.wd, length, False))
                 for gain, length in lengths.items()
                 for corner, temp in POINTS]
    return {(corner, temp, int(name[2:])): values
            for (corner, temp, name), values in
            params.fit_all(jobs_list, out, jobs)}


# ------------------------------------------------------------------------------
# Model and comparison
# ------------------------------------------------------------------------------

def predict(bench, fitted, diode, gain, source, corner, temp):
    """Model figures of one variant at one corner-temperature."""
    size = StageSize(gv=float(gain), source=source)
    logic = fitted[(corner, temp, "ML")]
    junction = fitted[(corner, temp, "MC" if source == stages.CASCODE
                       else "MP")]
    voh = bench["voh"]
    current = 1e-6 * bench["current"]
    load = 1e-15 * bench["cload_ff"]
    levels = model.table_one(diode["vt"], diode["n"], gain, voh)
    beta_d = 1e-6 * diode["kp_ua"] * size.wd / size.ld
    c_cs = model.c_cs(stages.drain_report(size).y, junction["ca_ff_um2"],
                      junction["cp_ff_um"])
    c_eq = load - c_cs
    if c_eq < 0:
        raise ModelError(f"C_L {bench['cload_ff']} fF is below C_CS")
    result = {quantity: levels[quantity] for quantity in LEVELS}
    result["tau_f"] = 1e12 * model.tau_f(load, diode["n"], beta_d, current,
                                         gain)
    result["tau_r"] = 1e12 * model.tau_r(load, diode["n"], beta_d, current,
                                         gain, diode["vt"], levels["vol"])
    # the same with the load of the state where each edge starts
    result["edge_tau_f"] = 1e12 * model.tau_f(
        1e-15 * bench["cload_high_ff"], diode["n"], beta_d, current, gain)
    result["edge_tau_r"] = 1e12 * model.tau_r(
        1e-15 * bench["cload_low_ff"], diode["n"], beta_d, current, gain,
        diode["vt"], levels["vol"])
    result["i_rise"] = model.spike_rise(c_cs, c_eq, gain)
    result["i_fall"] = model.spike_fall(c_cs, c_eq)
    result["c_cs_ff"] = 1e15 * c_cs
    solved = model.solved_levels(
        *model.stage_devices({"ML": logic, "MD": diode}, size, temp=temp)[:2],
        current, voh, points=600)
    for quantity in LEVELS:
        result[f"ekv_{quantity}"] = solved[quantity]
    return result


def compare(values, fitted, diodes):
    """(model, simulation, error) by (variant, corner, temp, quantity)."""
    table = {}
    for prefix, gain, source in variants():
        for corner, temp in POINTS:
            bench = {figure: values[(f"{prefix}_{figure}", corner, temp)]
                     for figure in FIGURES}
            predicted = predict(bench, fitted, diodes[(corner, temp, gain)],
                                gain, source, corner, temp)
            for quantity in LEVELS:
                table[(prefix, corner, temp, quantity)] = (
                    predicted[quantity], bench[quantity],
                    predicted[quantity] - bench[quantity])
                table[(prefix, corner, temp, f"ekv_{quantity}")] = (
                    predicted[f"ekv_{quantity}"], bench[quantity],
                    predicted[f"ekv_{quantity}"] - bench[quantity])
            for quantity in DYNAMIC + EDGE:
                simulated = bench[BENCH_OF[quantity.removeprefix("edge_")]]
                if simulated <= 0:
                    raise ModelError(f"{prefix} {quantity} at {corner} "
                                     f"{temp} C is {simulated}")
                table[(prefix, corner, temp, quantity)] = (
                    predicted[quantity], simulated,
                    predicted[quantity] / simulated)
            table[(prefix, corner, temp, "c_cs_ff")] = (
                predicted["c_cs_ff"], bench["cload_ff"], None)
    return table


def outside(quantity, error):
    """How far an error lies outside its tolerance; 0 inside."""
    if quantity in LEVEL_TOLERANCE or quantity.removeprefix("ekv_") in \
            LEVEL_TOLERANCE:
        limit = LEVEL_TOLERANCE[quantity.removeprefix("ekv_")]
        return max(0.0, abs(error) - limit)
    low, high = RATIO_TOLERANCE[quantity.removeprefix("edge_")]
    if error <= 0:
        return math.inf
    return max(0.0, math.log(low / error), math.log(error / high))


def worst(table, prefix, quantity):
    """The point furthest from its tolerance, or from 0 when all are in;
    the first such on a tie."""
    best = None
    for corner, temp in POINTS:
        error = table[(prefix, corner, temp, quantity)][2]
        distance = outside(quantity, error)
        if quantity.removeprefix("edge_") in RATIO_TOLERANCE:
            spread = abs(math.log(error)) if error > 0 else math.inf
        else:
            spread = abs(error)
        key = (distance, spread)
        if best is None or key > best[0]:
            best = (key, corner, temp, error)
    return best[1:]


def misses(table, quantities=QUANTITIES):
    found = []
    for prefix, _, _ in variants():
        for quantity in quantities:
            corner, temp, error = worst(table, prefix, quantity)
            if outside(quantity, error) > 0:
                found.append((prefix, quantity, corner, temp, error))
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def _rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column)
              for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{w}}" for cell, w in zip(header, widths)),
             rule]
    lines += ["  ".join(f"{cell:<{w}}" for cell, w in zip(row, widths))
              for row in rows]
    return lines + [rule, ""]


def _error_text(quantity, error):
    if quantity.removeprefix("edge_") in RATIO_TOLERANCE:
        return f"{error:.2f}"
    return f"{1e3 * error:+.1f}"


def _worst_cells(table, prefix, quantities):
    """Worst error of each quantity, starred where it misses."""
    cells = []
    for quantity in quantities:
        _, _, error = worst(table, prefix, quantity)
        flag = "*" if outside(quantity, error) > 0 else ""
        cells.append(_error_text(quantity.removeprefix("ekv_"), error) + flag)
    return cells


def tables(table, values, run):
    lines = [".. Generated by zolin/gvstudy.py (make gv-study) from the "
             f"values.csv of {run}; never edited by hand.", ""]
    lines += ["At tt and 27 °C, each variant's simulated figures and the "
              "model's are listed in the following table (volts, ps, and "
              "spikes in I).", ""]
    header = ["variant", "quantity", "simulated", "model", "error"]
    rows = []
    for prefix, _, _ in variants():
        for quantity in QUANTITIES:
            model_value, simulated, error = table[(prefix, "tt", 27,
                                                   quantity)]
            if quantity in LEVEL_TOLERANCE:
                rows.append([prefix, quantity, f"{simulated:.4f}",
                             f"{model_value:.4f}",
                             f"{1e3 * error:+.1f} mV"])
            else:
                rows.append([prefix, quantity, f"{simulated:.3g}",
                             f"{model_value:.3g}", f"ratio {error:.2f}"])
    lines += _rst_table(header, rows)

    lines += ["The worst error of each variant and quantity over tt and ss "
              "at -40, 27 and 125 °C is listed in the following table, in "
              "mV for the levels and as the ratio of model to simulation "
              "for the delays and spikes. A star marks a miss.", ""]
    rows = [[prefix] + _worst_cells(table, prefix, QUANTITIES)
            for prefix, _, _ in variants()]
    lines += _rst_table(["variant"] + list(QUANTITIES), rows)

    lines += ["The levels solved with each device's own V_t, n and β and "
              "EKV's interpolation, the form on which the design procedure "
              "relies, give the following worst errors in mV.", ""]
    rows = [[prefix] + _worst_cells(table, prefix,
                                    [f"ekv_{q}" for q in LEVELS])
            for prefix, _, _ in variants()]
    lines += _rst_table(["variant"] + [f"ekv {q}" for q in LEVELS], rows)

    lines += ["With the load of the state where each edge starts, C on Y "
              "at V_OH for τ_F and at V_OL for τ_R, equations (1) to (6) "
              "give the following worst ratios of model to simulation.", ""]
    rows = []
    for prefix, _, _ in variants():
        row = [prefix] + _worst_cells(table, prefix, EDGE)
        low = min(values[(f"{prefix}_cload_low_ff", c, t)] for c, t in POINTS)
        high = max(values[(f"{prefix}_cload_high_ff", c, t)]
                   for c, t in POINTS)
        row += [f"{low:.1f}", f"{high:.1f}"]
        rows.append(row)
    lines += _rst_table(["variant", "τ_F", "τ_R", "least C at V_OL, fF",
                         "most C at V_OH, fF"], rows)

    lines += ["The kit's sg13g2_inv_1 at the same load gives the following "
              "peaks, in the I of csl_inv_x1, beside csl_inv_x1's own step "
              "figures (ps and I).", ""]
    rows = [[f"{corner} {temp}",
             f"{values[('kit_i_max_rise_out', corner, temp)]:.2f}",
             f"{values[('kit_i_max_fall_out', corner, temp)]:.2f}",
             f"{values[('x1_i_max_rise_in', corner, temp)]:.3f}",
             f"{values[('x1_i_max_fall_in', corner, temp)]:.3f}",
             f"{values[('x1_tau_f_ps', corner, temp)]:.0f}",
             f"{values[('x1_tau_r_ps', corner, temp)]:.0f}"]
            for corner, temp in POINTS]
    lines += _rst_table(["corner", "kit, rising out", "kit, falling out",
                         "x1 I'_MAX", "x1 I''_MAX", "x1 τ_F", "x1 τ_R"],
                        rows)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

COLOURS = ("#1f4e99", "#b8341b", "#2e7d32", "#7b1fa2")


def svg_plot(title, ylabel, series, generator):
    """Lines for the model and markers for simulation against Gv.

    series: (label, xs, ys, marker), marker True for simulated points."""
    width, height, left, right, top, bottom = 480, 320, 64, 150, 34, 44
    xs = [x for _, xvals, _, _ in series for x in xvals]
    ys = [y for _, _, yvals, _ in series for y in yvals]
    x0, x1 = min(xs), max(xs)
    y0, y1 = min(0.0, min(ys)), max(ys) * 1.1
    if x1 == x0 or y1 == y0:
        raise ModelError(f"{title}: nothing to scale")

    def px(x):
        return left + (x - x0) / (x1 - x0) * (width - left - right)

    def py(y):
        return height - bottom - (y - y0) / (y1 - y0) * (height - top
                                                          - bottom)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" '
           f'height="{height}" font-family="sans-serif" font-size="11">',
           f"<!-- Generated by {generator}; never edited by hand -->",
           f'<text x="{width / 2 - right / 2}" y="18" '
           f'text-anchor="middle" font-size="13">{title}</text>',
           f'<line x1="{left}" y1="{py(y0)}" x2="{width - right}" '
           f'y2="{py(y0)}" stroke="black"/>',
           f'<line x1="{left}" y1="{py(y0)}" x2="{left}" y2="{top}" '
           'stroke="black"/>']
    for gain in range(round(x0), round(x1) + 1):
        out.append(f'<text x="{px(gain):.1f}" y="{height - bottom + 16}" '
                   f'text-anchor="middle">{gain}</text>')
    for step in range(5):
        value = y0 + (y1 - y0) * step / 4
        out.append(f'<text x="{left - 6}" y="{py(value) + 4:.1f}" '
                   f'text-anchor="end">{value:.3g}</text>')
    out.append(f'<text x="{(left + width - right) / 2}" y="{height - 8}" '
               'text-anchor="middle">Gv</text>')
    out.append(f'<text x="14" y="{(top + height - bottom) / 2}" '
               f'transform="rotate(-90 14 {(top + height - bottom) / 2})" '
               f'text-anchor="middle">{ylabel}</text>')
    for index, (label, xvals, yvals, marker) in enumerate(series):
        colour = COLOURS[(index // 2) % len(COLOURS)]
        if marker:
            for x, y in zip(xvals, yvals):
                out.append(f'<circle cx="{px(x):.1f}" cy="{py(y):.1f}" r="3" '
                           f'fill="{colour}"/>')
        else:
            points = " ".join(f"{px(x):.1f},{py(y):.1f}"
                              for x, y in zip(xvals, yvals))
            out.append(f'<polyline points="{points}" fill="none" '
                       f'stroke="{colour}" stroke-width="1.5"/>')
        key_y = top + 14 * index
        key_x = width - right + 10
        if marker:
            out.append(f'<circle cx="{key_x + 8}" cy="{key_y - 4}" r="3" '
                       f'fill="{colour}"/>')
        else:
            out.append(f'<line x1="{key_x}" y1="{key_y - 4}" '
                       f'x2="{key_x + 16}" y2="{key_y - 4}" '
                       f'stroke="{colour}" stroke-width="1.5"/>')
        out.append(f'<text x="{key_x + 22}" y="{key_y}">{label}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def plots(table):
    """Counterparts of the reference's Figures 6, 8 and 9 at tt and 27 C."""
    generator = "zolin/gvstudy.py (make gv-study)"

    def pairs(form, quantity, scale=1.0):
        chosen = [(gain, table[(prefix, "tt", 27, quantity)])
                  for prefix, gain, source in variants() if source == form]
        return ([g for g, _ in chosen], [scale * v[0] for _, v in chosen],
                [scale * v[1] for _, v in chosen])

    def series(form, names):
        found = []
        for quantity, label in names:
            gains, modelled, simulated = pairs(form, quantity)
            found += [(f"{label} model", gains, modelled, False),
                      (f"{label} sim", gains, simulated, True)]
        return found

    single = stages.SINGLE
    return {
        "gv_levels.svg": svg_plot(
            "Levels, reference form, tt 27 C", "V",
            series(single, (("vol", "V_OL"), ("vil", "V_IL"),
                            ("vih", "V_IH"), ("vth", "V_TH"))), generator),
        "gv_delays.svg": svg_plot(
            "Step delays, reference form, tt 27 C", "ps",
            series(single, (("tau_f", "tau_F"), ("tau_r", "tau_R"))),
            generator),
        "gv_spikes.svg": svg_plot(
            "Step spikes, both forms, tt 27 C", "I",
            series(single, (("i_rise", "I' single"),
                            ("i_fall", "I'' single")))
            + series(stages.CASCODE, (("i_rise", "I' cascode"),
                                      ("i_fall", "I'' cascode"))),
            generator),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zolin.gvstudy")
    parser.add_argument("values", nargs="+",
                        help="spec/values.csv of the runs of zolin_gv.toml")
    parser.add_argument("--run", default="an unnamed run",
                        help="the run that the tables name")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gvstudy")
    parser.add_argument("--work", type=Path,
                        default=ROOT / "build" / "gvstudy" / "params",
                        help="run folders of M_D's fits")
    parser.add_argument("--params", type=Path, default=params.TABLE)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        values = read_values(*options.values)
        fitted = params.load(options.params)
        diodes = diode_fits(options.work, options.jobs)
        table = compare(values, fitted, diodes)
        text = tables(table, values, options.run)
        drawn = plots(table)
    except (ModelError, params.ParamsError) as error:
        print(f"gvstudy: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "gv_study_tables.rst").write_text(text + "\n")
    for name, svg in drawn.items():
        (options.out / name).write_text(svg)
    found = misses(table)
    print(f"gvstudy: {len(found)} misses of "
          f"{len(variants()) * len(QUANTITIES)} variant-quantities")
    for prefix, quantity, corner, temp, error in found:
        print(f"miss {prefix} {quantity} {_error_text(quantity, error)} at "
              f"{corner} {temp} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
