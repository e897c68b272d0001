#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# study/vbp/run.py    variants of the vbp bench at six corner-temperatures
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from zolin import waveform  # noqa: E402

BENCH  = ROOT / "benches" / "vbp.sp"
SCRIPT = ROOT / "benches" / "vbp_measure.py"
CELLS  = ("csl_bias_ref", "csl_inv_x1", "csl_tap", "csl_fill_1",
          "csl_fill_2", "csl_fill_4", "csl_fill_8")

# Lines of the bench that hold the fill of the decoupling rule
FILL = re.compile(r"^(vfill|xfill|ffill|xgap)\S* .*\n", re.M)
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# Corner-temperatures of the locked rows, with the model sections that
# signoff sim reads for them
CORNERS = {
    "tt_m40": ("tt", 1.2,  -40), "tt_27":  ("tt", 1.2,  27),
    "tt_125": ("tt", 1.2,  125), "ss_m40": ("ss", 1.08, -40),
    "ss_27":  ("ss", 1.08, 27),  "ss_125": ("ss", 1.08, 125),
}
SECTIONS = {"tt": ("mos_tt", "res_typ", "cap_typ", "dio_tt"),
            "ss": ("mos_ss", "res_wcs", "cap_wcs", "dio_ss")}

EVENTS  = ("outputs_falling", "outputs_rising")
SLICES  = ("input_low", "input_high")
ROWS    = ([("step_mv", event) for event in EVENTS]
           + [("settle_ns", event) for event in EVENTS]
           + [(label, f"{event} {slice}") for label in ("i_step_pct",
                                                         "i_settle_pct")
              for event in EVENTS for slice in SLICES]
           + [("vbc_step_mv", event) for event in EVENTS])
CHARGES = [(label, event) for label in ("charge_vbp_fc", "charge_vbc_fc")
           for event in EVENTS]
WORST   = ("step_mv", "settle_ns", "i_step_pct", "i_settle_pct")

BIAS        = "xbias vdd 0 vbp vbc csl_bias_ref"
CHARGE_TIME = 50e-9


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(corner):
    process, supply, temperature = CORNERS[corner]
    mos, res, cap, dio = SECTIONS[process]
    models = os.path.expandvars(MODELS)
    lines = [f".lib {models}/cornerMOSlv.lib {mos}",
             f".lib {models}/cornerMOShv.lib {mos}",
             f".lib {models}/cornerRES.lib {res}",
             f".lib {models}/cornerCAP.lib {cap}",
             f".lib {models}/cornerHBT.lib hbt_typ",
             f".lib {models}/cornerDIO.lib {dio}",
             f".temp {temperature}",
             f".param vdd = {supply}"]
    return lines + [f".include {cell}.spice" for cell in CELLS]


def frozen(line, node):
    """A copy of line held at its operating point, on node."""
    return [f"rfrz{node} {line} frz{node} 1g",
            f"cfrz{node} frz{node} 0 1",
            f"efrz{node} {node} 0 frz{node} 0 1"]


def replace(text, old, new):
    if old not in text:
        raise SystemExit(f"run.py: '{old.strip()}' is not in {BENCH}")
    return text.replace(old, new)


def static_pins(text, line, node):
    """Connects the line pin of both static slices to node."""
    pattern = re.compile(rf"^(xstatic\w+ .*) {line}( .*csl_inv_x1)$", re.M)
    text, count = pattern.subn(rf"\1 {node}\2", text)
    if count != 2:
        raise SystemExit(f"run.py: {count} static slices in {BENCH}, not 2")
    return text


def mos_fill(line, tag, size):
    """PMOS capacitor of W/L in um for each x1 source, copied onto the line."""
    width, length = size.split("/")
    return [f"vmos{tag} {line} mos{tag} 0",
            f"xmos{tag} vdd mos{tag} vdd vdd sg13_lv_pmos w={width}u "
            f"l={length}u ng=1",
            f"fmos{tag} {line} 0 vmos{tag} {{slices - 1}}"]


def bench_deck(corner, options):
    title, body = BENCH.read_text().split("\n", 1)
    added = []

    # The study starts from the taps alone unless the rule's fill is asked for
    if not options.rule_fill:
        body, count = FILL.subn("", body)
        if not count:
            raise SystemExit(f"run.py: no fill lines in {BENCH}")

    if options.ramp:
        body, count = re.subn(r"^\.param ramp +=.*$",
                              f".param ramp    = {options.ramp}", body,
                              count=1, flags=re.M)
        if not count:
            raise SystemExit(f"run.py: no ramp parameter in {BENCH}")
    if options.step:
        body = replace(body, "tran 10p $&stop 0 1n",
                       f"tran 10p $&stop 0 {options.step}")
    if options.reltol:
        body = replace(body, "reltol=1e-6", f"reltol={options.reltol}")

    # A frozen line keeps its operating point, so the other moves alone
    if options.frozen == "static_vbp":
        body = static_pins(body, "vbp", "pstatic")
        added += frozen("vbp", "pstatic")
    elif options.frozen == "static_vbc":
        body = static_pins(body, "vbc", "cstatic")
        added += frozen("vbc", "cstatic")
    elif options.frozen == "line_vbc":
        body = replace(body, BIAS, BIAS.replace(" vbc ", " vbcbias "))
        added += frozen("vbcbias", "vbc")
    elif options.frozen == "lines":
        body = replace(body, BIAS, BIAS.replace(" vbp vbc ",
                                                " vbpbias vbcbias "))
        added += frozen("vbpbias", "vbp") + frozen("vbcbias", "vbc")
        body = replace(body, "\n.endc\n", "\nwrdata charge.txt v(a) "
                       "i(vblockp) i(vblockc)\n.endc\n")

    # Decoupling for each of the block's x1 sources
    if options.fill_vbp:
        added.append(f"cfillp vbp vdd {{slices * {options.fill_vbp}f}}")
    if options.fill_vbc:
        added.append(f"cfillc vbc vdd {{slices * {options.fill_vbc}f}}")
    if options.mos_vbp:
        added += mos_fill("vbp", "p", options.mos_vbp)
    if options.mos_vbc:
        added += mos_fill("vbc", "c", options.mos_vbc)

    body = replace(body, "\n.control\n",
                   "\n" + "\n".join(added) + "\n\n.control\n")
    return "\n".join([title] + header(corner)) + "\n" + body


def edges_deck(corner):
    title, body = (HERE / "edges.sp").read_text().split("\n", 1)
    return "\n".join([title] + header(corner)) + "\n" + body


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, text):
    """Runs one deck in its own folder; an error text, or None."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"))
    shutil.copy(kit / ".spiceinit", folder)
    for cell in CELLS:
        shutil.copy(ROOT / "build" / "extracted" / f"{cell}.spice", folder)
    (folder / "run.sp").write_text(text)

    with open(folder / "run.log", "w") as log:
        simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text()
    if simulated.returncode or re.search(
            r"^Error|[Tt]imestep too small|failed", log, re.M):
        return f"ngspice failed, see {folder}/run.log"
    return None


def bench_run(name, corner, options):
    folder = HERE / "run" / name / corner
    error = simulate(folder, bench_deck(corner, options))
    if error:
        return corner, None, error

    measured = subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                              capture_output=True, text=True)
    if measured.returncode:
        return corner, None, measured.stderr.strip()
    figures = {}
    for line in measured.stdout.splitlines():
        label, _, value, *where = line.split()
        figures[label, " ".join(where)] = float(value)
    if options.frozen == "lines":
        figures.update(charges(folder / "charge.txt"))
    return corner, figures, measured.stderr.strip()


def charges(path):
    """Charge that one block slice sends into each line over an edge, in fC.

    The pin current before the edge is taken off, and the charge is counted
    over the CHARGE_TIME that follows the edge."""
    table = waveform.read(path, ("v(a)", "i(vblockp)", "i(vblockc)"))
    found = waveform.edges(table.time, table["v(a)"])
    figures = {}
    for event, edge in zip(EVENTS, found):
        for label, column in (("charge_vbp_fc", "i(vblockp)"),
                              ("charge_vbc_fc", "i(vblockc)")):
            values = table[column]
            before = values[edge.index]
            total = 0.0
            for index in range(edge.index + 1, len(table.time)):
                if table.time[index] > edge.time + CHARGE_TIME:
                    break
                width = table.time[index] - table.time[index - 1]
                total += width * ((values[index] + values[index - 1]) / 2
                                  - before)
            # Pin current flows into the slice, so the line gains its negative
            figures[label, event] = -1e15 * total
    return figures


def edges_run(corner):
    folder = HERE / "run" / "edges" / corner
    error = simulate(folder, edges_deck(corner))
    if error:
        return corner, None, error
    figures = {}
    for line in (folder / "run.log").read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "figure":
            figures[fields[1], ""] = float(fields[2])
    return corner, figures, ""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(results, rows):
    corners = [corner for corner, _, _ in results]
    print(f"{'figure':<14} {'event':<28}" + "".join(f"{c:>9}" for c in corners))
    for label, where in rows:
        cells = []
        for _, figures, _ in results:
            value = figures.get((label, where)) if figures else None
            cells.append(f"{value:9.3f}" if value is not None else f"{'-':>9}")
        print(f"{label:<14} {where:<28}" + "".join(cells))
    return report(results)


def report(results):
    failed = False
    for corner, figures, notes in results:
        if notes:
            print(f"  {corner}: {notes}", file=sys.stderr)
        failed |= figures is None
    return 1 if failed else 0


def sweep(options, corners):
    """Every pair of ideal VBP and VBC decoupling, each figure's worst."""
    print(f"{'VBP fF':>7} {'VBC fF':>7}" + "".join(f"{label:>22}"
                                                  for label in WORST))
    failed = 0
    for vbp in options.fill_vbp.split(","):
        for vbc in options.fill_vbc.split(","):
            variant = argparse.Namespace(**vars(options))
            variant.fill_vbp, variant.fill_vbc = vbp, vbc
            name = f"sweep{options.ramp or ''}/vbp{vbp}_vbc{vbc}"
            with ThreadPoolExecutor(max_workers=2) as pool:
                results = list(pool.map(
                    lambda corner: bench_run(name, corner, variant), corners))
            cells = []
            for label in WORST:
                values = [(value, corner) for corner, figures, _ in results
                          if figures for (name, _), value in figures.items()
                          if name == label]
                value, corner = max(values) if values else (float("nan"), "-")
                cells.append(f"{value:13.3f} {corner:>8}")
            print(f"{vbp:>7} {vbc:>7}" + "".join(cells), flush=True)
            failed |= report(results)
    return failed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name", help="run folder under study/vbp/run; edges "
                                     "runs edges.sp, and sweep every pair of "
                                     "--fill-vbp and --fill-vbc lists")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--frozen", choices=("static_vbp", "static_vbc",
                                             "line_vbc", "lines"))
    parser.add_argument("--fill-vbp", help="ideal fF per x1 source")
    parser.add_argument("--fill-vbc", help="ideal fF per x1 source")
    parser.add_argument("--mos-vbp", help="PMOS W/L in um per x1 source")
    parser.add_argument("--mos-vbc", help="PMOS W/L in um per x1 source")
    parser.add_argument("--ramp", help="input ramp, as 300p")
    parser.add_argument("--step", help="largest time step, as 0.2n")
    parser.add_argument("--reltol")
    parser.add_argument("--rule-fill", action="store_true",
                        help="keep the bench's fill of the decoupling rule")
    options = parser.parse_args()
    corners = options.corners.split(",")

    print(f"{options.name}: {' '.join(sys.argv[2:]) or 'as written'}")
    if options.name == "sweep":
        return sweep(options, corners)

    with ThreadPoolExecutor(max_workers=2) as pool:
        if options.name == "edges":
            results = list(pool.map(edges_run, corners))
            return table(results, [(label, "") for label in (
                "fall_ns_rated", "rise_ns_rated", "fall_ns_single",
                "rise_ns_single")])
        results = list(pool.map(
            lambda corner: bench_run(options.name, corner, options), corners))
    return table(results, ROWS + (CHARGES if options.frozen == "lines"
                                  else []))


if __name__ == "__main__":
    sys.exit(main())
