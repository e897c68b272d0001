#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# study/mismatch/trial.py    candidate sizes of M_L and M_D under mismatch
# ------------------------------------------------------------------------------
# Runs the levels, spike and static decks that signoff wrote for the drawn
# cells, with the devices of csl_inv_x1 and of the bias slice's replica
# replaced by a candidate's, on 30 seeds of the kit's mismatch models and at
# the nominal corners. Nothing is drawn: the candidate exists only in the
# netlist. One ngspice thread a run, each in its own folder.
#
#   python3 study/mismatch/trial.py SIGNOFF_SIM_DIR OUT_DIR [--jobs N]
#                                   [--only CANDIDATE ...]
#   python3 study/mismatch/trial.py build/signoff/zolin/spec/values.csv -
#
# The second form prints, for the drawn cells, the mean less 3 and less 3.9
# sample sigmas of each row under mismatch from the figures of signoff run.
#
# SIGNOFF_SIM_DIR holds one folder per bench, levels (run with --samples
# 30), spike and static, each written by 'signoff sim ... --out'.

import argparse
import csv
import io
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study" / "spike"))

import hand  # noqa: E402

SAMPLES = 30
# mean less 3 sample sigmas is the specification's statistic; 3.9 sample
# sigmas is the 95 % bound at 30 samples that the design sizes to
# (ZOLIN design review, Section 4, finding D2)
SIGMAS = (3.0, 3.9)

LIMITS = ROOT / "signoff" / "zolin.limits.toml"
# signoff runs the mismatch samples at tt and ss, -40 and 125 C
MISMATCH_POINTS = 4

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
FAILED = re.compile(r"^Error|failed!|no such vector|[Tt]imestep too small|"
                    r"checkvalid", re.M)

# Diffusion strips of a folded row, as zolin/devices.py draws them (um);
# a copy, because this script runs without gdstk, which zolin needs, and
# tests/test_study_mismatch.py holds it equal to the generator's
END_STRIP = 0.34
SHARED_STRIP = 0.38
STEPPED_STRIP = 0.41      # before a narrower M_D


HERE = Path(__file__).resolve().parent
DELAY_DECK = HERE / "delay.sp"
RING_DECK = HERE / "ring.sp"
# the ring is the second figure for the chain's delay, at two points
RING_POINTS = ("tt_temp_27", "ss_temp_125")
CEQ_DECK = ROOT / "study" / "spike" / "ceq.sp"
CEQ_POINT = "tt_temp_27"


class TrialError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limits of the specification
# ------------------------------------------------------------------------------

def current_window(path=LIMITS):
    """(min, max) of the row bias_current in the locked limits file, uA."""
    try:
        with open(path, "rb") as stream:
            specs = tomllib.load(stream)["spec"]
        row, = [spec for spec in specs if spec.get("name") == "bias_current"]
        return float(row["min"]), float(row["max"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise TrialError(f"{path}: no bias_current window: {error}") from None


def mismatch_rows(path=LIMITS):
    """Levels figure and lower limit of each row under mismatch, as the
    specification's locked limits file gives them."""
    try:
        with open(path, "rb") as stream:
            specs = tomllib.load(stream)["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise TrialError(f"{path}: {error}") from None
    rows = {}
    for spec in specs:
        if spec.get("statistic") != "3sigma":
            continue
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench != "levels" or "min" not in spec or spec.get("samples") != SAMPLES:
            raise TrialError(f"{path}: row {spec.get('name')} is not a lower "
                             f"limit on a levels figure over {SAMPLES} samples")
        rows[figure] = float(spec["min"])
    if not rows:
        raise TrialError(f"{path}: no row under mismatch")
    return rows


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    name: str
    ml: tuple            # (W, L) of each M_L finger, um
    md: tuple            # (W, L) of M_D, um
    about: str = ""

    @property
    def gv(self):
        w_l = sum(w / l for w, l in self.ml)
        return w_l / (self.md[0] / self.md[1])


CANDIDATES = (
    Candidate("single_050", ((0.5, 0.5),), (0.5, 2.5),
              "the cell before this study: M_L 0.50/0.50, M_D 0.50/2.50"),
    Candidate("single_054", ((0.5, 0.54),), (0.5, 2.7),
              "longest single M_L of the 10-site row (design review, D1)"),
    Candidate("folded_070", ((0.5, 0.7), (0.5, 0.7)), (0.5, 1.75),
              "M_L two fingers 0.50/0.70, M_D 0.50/1.75, Gv 5"),
    Candidate("folded_063_gv6", ((0.5, 0.63), (0.5, 0.63)), (0.5, 1.89),
              "M_L two fingers 0.50/0.63, M_D 0.50/1.89, Gv 6"),
    Candidate("folded_082_d030", ((0.5, 0.82), (0.5, 0.82)), (0.3, 1.5),
              "M_L two fingers 0.50/0.82, M_D 0.30/1.50, Gv 6.1; "
              "(W/L)_D as before, so the slice current stays"),
    Candidate("folded_080_d030", ((0.5, 0.8), (0.5, 0.8)), (0.3, 1.5),
              "M_L two fingers 0.50/0.80, M_D 0.30/1.50, Gv 6.25"),
    Candidate("folded_090_d030", ((0.5, 0.9), (0.5, 0.9)), (0.3, 1.35),
              "M_L two fingers 0.50/0.90, M_D 0.30/1.35, Gv 5"),
    Candidate("folded_088_d030", ((0.5, 0.88), (0.5, 0.88)), (0.3, 1.32),
              "M_L two fingers 0.50/0.88, M_D 0.30/1.32, Gv 5 (drawn)"),
)


def _nmos(name, drain, gate, source, width, length, drain_strip, source_strip):
    """Device line with each strip's share of area and perimeter."""
    def share(strip):
        if strip is None:
            return 0.0, 0.0
        strip_width, part = strip
        return (part * strip_width * width,
                part * 2 * (strip_width + width))
    ad, pd = share(drain_strip)
    as_, ps = share(source_strip)
    return (f"{name} {drain} {gate} {source} VSS sg13_lv_nmos "
            f"ad={ad:.4g}p pd={pd:.4g}u as={as_:.4g}p ps={ps:.4g}u "
            f"w={width:g}u l={length:g}u pre_layout=0")


def devices(candidate, prefix, y, a):
    """NMOS lines of one stage's row: S | M_L | Y | M_L | S ... | M_D | end.

    The strips alternate between VSS and Y, as zolin/stages.py draws them:
    an end strip belongs to its one device, and a shared strip gives half
    of its area and perimeter to each side."""
    count = len(candidate.ml)
    nets = ["VSS" if index % 2 == 0 else y for index in range(count + 2)]

    def strip(index):
        if index in (0, count + 1):
            return (END_STRIP, 1.0)
        if index == count and candidate.md[0] < candidate.ml[-1][0]:
            return (STEPPED_STRIP, 0.5)
        return (SHARED_STRIP, 0.5)

    gates = [(f"{prefix}L{index}", a, width, length)
             for index, (width, length) in enumerate(candidate.ml)]
    gates.append((f"{prefix}D", y, *candidate.md))
    lines = []
    for index, (name, gate, width, length) in enumerate(gates):
        left, right = index, index + 1
        drain, source = (left, right) if nets[left] == y else (right, left)
        lines.append(_nmos(name, nets[drain], gate, nets[source], width,
                           length, strip(drain), strip(source)))
    return lines


# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

def _subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text,
                      re.M | re.S)
    if not match:
        raise TrialError(f"cells netlist has no subcircuit {name}")
    return match


def _terminals(line):
    parts = line.split()
    if len(parts) < 6 or not parts[0].upper().startswith("X"):
        return None
    return parts[1:5], parts[5]


def _replace(body, match_ml, match_md, new_lines, cell):
    """Body with M_L and M_D replaced in place, so that every other device
    keeps its place in the order in which the seed's draws are dealt.

    Every finger of M_L that the extraction found gives way to the
    candidate's fingers, at the place of the first."""
    kept, found_ml, found_md = [], 0, 0
    for line in body.splitlines():
        terminals = _terminals(line)
        if terminals and terminals[1] == "sg13_lv_nmos":
            (drain, gate, source, _) = terminals[0]
            if match_ml(drain, gate, source):
                found_ml += 1
                if found_ml == 1:
                    kept.extend(new_lines[:-1])
                continue
            if match_md(drain, gate, source):
                found_md += 1
                kept.append(new_lines[-1])
                continue
        kept.append(line)
    if found_ml < 1 or found_md != 1:
        raise TrialError(f"{cell}: found {found_ml} M_L and {found_md} M_D "
                         "devices, not M_L and one M_D")
    return "\n".join(kept)


def rewrite(text, candidate):
    """cells.spice with the candidate's M_L and M_D in the x1 and replica."""
    stage = _subckt(text, "csl_inv_x1")
    body = _replace(
        stage.group(0),
        lambda d, g, s: g == "A" and {d, s} == {"Y", "VSS"},
        lambda d, g, s: g == "Y" and {d, s} == {"Y", "VSS"},
        devices(candidate, "XM", "Y", "A"), "csl_inv_x1")
    text = text[:stage.start()] + body + text[stage.end():]

    bias = _subckt(text, "csl_bias_ref")
    body = _replace(
        bias.group(0),
        lambda d, g, s: g == "VSS" and {d, s} == {"ro", "VSS"},
        lambda d, g, s: g == "ro" and {d, s} == {"ro", "VSS"},
        devices(candidate, "XR", "ro", "VSS"), "csl_bias_ref")
    return text[:bias.start()] + body + text[bias.end():]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(log_text):
    """Every 'name = number' line of a run; a failed run raises."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise TrialError("run printed no figure")
    return found


def shares(log_text):
    """C_CS / (C_EQ + C_CS) per edge and load at tt and 27 C.

    C_EQ is the swing average of the C_EQ deck of the spike study and C_CS
    the hand junction of M_C at the level where the edge starts, both as
    study/spike/hand.py works them."""
    try:
        levels, caps = hand.read_ceq(log_text, "ceq")
    except hand.HandError as error:
        raise TrialError(str(error)) from None
    found = {}
    for edge in hand.EDGES:
        level = levels["voh"] if edge == "fall" else levels["vol"]
        c_cs = hand.junction_capacitance(levels["vdd"] - level, 27.0, "tt")
        for load in hand.LOADS:
            c_eq = hand.swing_average(caps[edge, load])
            found[f"c_eq_{edge}_{load}_ff"] = 1e15 * c_eq
            found[f"share_{edge}_{load}"] = c_cs / (c_eq + c_cs)
    return found


@dataclass
class Run:
    folder: Path
    deck: str
    cells: str
    post: str = ""
    result: dict = field(default_factory=dict)
    reader: object = None


def spiceinit(out_dir):
    """Start-up file of every run: one thread, the kit's OSDI models."""
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise TrialError(f"no OSDI model in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in models]
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(out_dir.resolve()),
            "OMP_NUM_THREADS": "1"}


def _execute(run, environment):
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "run.sp").write_text(run.deck)
    (run.folder / "cells.spice").write_text(run.cells)
    with open(run.folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder,
                              stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (run.folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise TrialError(f"{run.folder}: ngspice exited {done.returncode}")
    if run.post:
        post = subprocess.run([sys.executable, run.post, str(run.folder)],
                              cwd=ROOT, capture_output=True, text=True)
        if post.returncode != 0:
            raise TrialError(f"{run.folder}: {run.post} failed: "
                             f"{post.stderr.strip()}")
        text += "\n" + post.stdout
        (run.folder / "post.log").write_text(post.stdout)
    try:
        if FAILED.search(text):
            raise TrialError("ngspice reported an error or a failed measure")
        run.result = (run.reader or figures)(text)
    except TrialError as error:
        raise TrialError(f"{run.folder}: {error}") from None
    return run


def seeded(deck, seed):
    new, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", deck,
                         flags=re.M)
    if count != 1:
        raise TrialError("sample deck has no single '.option seed=' line")
    return new


def _point(folder, candidate):
    """Deck and rewritten cells of one run folder that signoff wrote."""
    return ((folder / "run.sp").read_text(),
            rewrite((folder / "cells.spice").read_text(), candidate))


def own_deck(bench_deck, path, vsupply=False):
    """A deck of this study behind the header of a deck that signoff wrote.

    The header is every line up to '.include cells.spice'; the study's
    deck loses its title and its own includes."""
    lines = bench_deck.splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise TrialError("bench deck has no '.include cells.spice'") from None
    header = lines[:end + 1]
    if vsupply:
        header.append(".param vsupply = {vdd}")
    body = [line for line in path.read_text().splitlines()[1:]
            if not line.lower().startswith(".include")]
    return "\n".join(header + ["* " + path.name] + body) + "\n"


def plan_runs(sim_dir, out_dir, candidate):
    """Levels on every point and sample, spike and static at nominal."""
    runs = {}
    base = out_dir / candidate.name
    levels = sim_dir / "levels" / "spec" / "levels"
    points = sorted(p.name for p in levels.iterdir()
                    if p.is_dir() and "_sample_" not in p.name)
    if len(points) != 6:
        raise TrialError(f"{levels}: {len(points)} nominal points, not 6")
    for point in points:
        runs[("levels", point, 0)] = Run(base / "levels" / point,
                                         *_point(levels / point, candidate))
    sampled = sorted(p.name[:-len("_sample_1")] for p in levels.iterdir()
                     if p.name.endswith("_sample_1"))
    if len(sampled) != MISMATCH_POINTS:
        raise TrialError(f"{levels}: {len(sampled)} sampled points, not "
                         f"{MISMATCH_POINTS}")
    for point in sampled:
        deck, cells = _point(levels / f"{point}_sample_1", candidate)
        for seed in range(1, SAMPLES + 1):
            runs[("levels", point, seed)] = Run(
                base / "levels" / f"{point}_{seed}", seeded(deck, seed),
                cells)
    for point in points:
        deck, cells = _point(levels / point, candidate)
        runs[("delay", point, 0)] = Run(base / "delay" / point,
                                        own_deck(deck, DELAY_DECK), cells)
        if point in RING_POINTS:
            runs[("ring", point, 0)] = Run(base / "ring" / point,
                                           own_deck(deck, RING_DECK), cells)
    spike = sim_dir / "spike" / "spec" / "spike" / CEQ_POINT
    deck, cells = _point(spike, candidate)
    runs[("ceq", CEQ_POINT, 0)] = Run(base / "ceq" / CEQ_POINT,
                                      own_deck(deck, CEQ_DECK, vsupply=True),
                                      cells, reader=shares)
    for bench, post in (("spike", "benches/spike_measure.py"),
                        ("static", "benches/static_measure.py")):
        folder = sim_dir / bench / "spec" / bench
        for point in sorted(p.name for p in folder.iterdir() if p.is_dir()):
            runs[(bench, point, 0)] = Run(base / bench / point,
                                          *_point(folder / point, candidate),
                                          post)
    return runs


def run_candidate(sim_dir, out_dir, candidate, jobs):
    out_dir = out_dir.resolve()
    runs = plan_runs(sim_dir, out_dir, candidate)
    environment = spiceinit(out_dir)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda run: _execute(run, environment), runs.values()))
    return runs


# ------------------------------------------------------------------------------
# Statistics and table
# ------------------------------------------------------------------------------

def bound(values, sigmas):
    """Mean less sigmas sample standard deviations; needs every sample."""
    if len(values) != SAMPLES:
        raise TrialError(f"{len(values)} samples, not {SAMPLES}")
    if any(not math.isfinite(v) for v in values):
        raise TrialError("a sample is not a finite number")
    return statistics.mean(values) - sigmas * statistics.stdev(values)


def summary(runs, limits):
    """Per row: worst nominal value, and the least bounds over the points."""
    rows = {}
    for figure, limit in limits.items():
        nominal = [(r.result[figure], point)
                   for (bench, point, seed), r in runs.items()
                   if bench == "levels" and seed == 0]
        if len(nominal) != 6:
            raise TrialError(f"{figure}: {len(nominal)} nominal points")
        worst = min(nominal)
        bounds = {}
        for sigmas in SIGMAS:
            least = None
            for point in sorted({p for (b, p, seed) in runs if seed}):
                values = [r.result[figure]
                          for (bench, where, seed), r in runs.items()
                          if bench == "levels" and where == point and seed]
                value = (bound(values, sigmas), point)
                if least is None or value < least:
                    least = value
            bounds[sigmas] = least
        rows[figure] = (limit, worst, bounds)
    return rows


SPIKE_ROWS = ("i_max_rise_rated", "i_max_fall_rated", "i_max_rise_fo1",
              "i_max_fall_fo1")


def others(runs):
    """Worst spike row, worst static spread, delays and C_CS shares."""
    spikes = [(r.result[name], point, name)
              for (bench, point, _), r in runs.items() if bench == "spike"
              for name in SPIKE_ROWS]
    static = [(r.result["csl_inv_x1_pct"], point)
              for (bench, point, _), r in runs.items() if bench == "static"]
    rings = {point: r.result["ring_stage_ps"]
             for (bench, point, _), r in runs.items() if bench == "ring"}
    if sorted(rings) != sorted(RING_POINTS):
        raise TrialError(f"ring figures at {sorted(rings)}, not at "
                         f"{sorted(RING_POINTS)}")
    delays = {point: (r.result["delay_fall_ps"], r.result["delay_rise_ps"],
                      rings.get(point))
              for (bench, point, _), r in runs.items() if bench == "delay"}
    ceq = [r.result for (bench, _, _), r in runs.items() if bench == "ceq"]
    current = [(r.result["stack_ua"], point)
               for (bench, point, seed), r in runs.items()
               if bench == "levels" and seed == 0]
    if (not spikes or not static or len(delays) != 6 or len(ceq) != 1
            or len(current) != 6):
        raise TrialError("a spike, static, delay, C_EQ or current figure is "
                         "missing")
    return (max(spikes), max(static), delays, ceq[0], min(current),
            max(current))


def verdict(three, nine, limit):
    """'met' at the mean less 3.9 sample sigmas, the bound the design sizes
    to; '3sigma only' where only the specification's statistic holds."""
    if nine >= limit:
        return "met"
    if three >= limit:
        return "3sigma only"
    return "missed"


def table(candidate, rows, spike, static, delays, ceq, least, most,
          window):
    lines = [f"candidate {candidate.name}: {candidate.about}; "
             f"Gv {candidate.gv:.3f}"]
    for figure, (limit, worst, bounds) in rows.items():
        three, point3 = bounds[3.0]
        nine, point9 = bounds[3.9]
        lines.append(f"  {figure:14s} limit {limit:.3f}  nominal worst "
                     f"{worst[0]:.4f} ({worst[1]})  mean-3s {three:.4f} "
                     f"({point3})  mean-3.9s {nine:.4f} ({point9})  "
                     f"{verdict(three, nine, limit)}")
    lines.append(f"  spike row worst {spike[0]:.4f} I ({spike[2]}, "
                 f"{spike[1]})")
    lines.append(f"  static x1 worst {static[0]:.3f} % ({static[1]})")
    lines.append(f"  x1 current at V_OH {least[0]:.2f} uA ({least[1]}) to "
                 f"{most[0]:.2f} uA ({most[1]}), the window of bias_current "
                 f"being {window[0]:g} uA to {window[1]:g} uA")
    for point, (fall, rise, ring) in sorted(delays.items()):
        ring_text = "" if ring is None else (f"  ring period / 10 "
                                             f"{ring:7.1f} ps")
        lines.append(f"  delay {point:12s} fall {fall:7.1f} ps  rise "
                     f"{rise:7.1f} ps  mean {(fall + rise) / 2:7.1f} ps"
                     f"{ring_text}")
    lines.append("  C_CS/(C_EQ+C_CS) tt 27 C: " + ", ".join(
        f"{edge} {load} {ceq[f'share_{edge}_{load}']:.4f} "
        f"(C_EQ {ceq[f'c_eq_{edge}_{load}_ff']:.2f} fF)"
        for edge in hand.EDGES for load in hand.LOADS))
    return "\n".join(lines)


def signoff_bounds(text, limits):
    """Per row under mismatch and point: (mean, sigma, mean - 3 sigma,
    mean - 3.9 sigma) from the values.csv that signoff writes.

    signoff gives each point of a '3sigma' row as the pair mean - 3 sigma
    and mean + 3 sigma, from which the mean and the sample sigma follow."""
    pairs = {}
    for record in csv.DictReader(io.StringIO(text)):
        try:
            row, where, value = record["row"], record["where"], record["value"]
        except KeyError as error:
            raise TrialError(f"values.csv has no column {error}") from None
        if not row.endswith("_3sigma"):
            continue
        figure = {name.replace("vdd_minus_voh", "voh"): name
                  for name in limits}.get(row[:-len("_3sigma")])
        if figure is None:
            raise TrialError(f"values.csv row {row} is not a row under "
                             "mismatch")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise TrialError(f"values.csv: {row} at {where}: '{value}' is "
                             "not a number") from None
        if not math.isfinite(number):
            raise TrialError(f"values.csv: {row} at {where} is not finite")
        pairs.setdefault((figure, where), []).append(number)
    if not pairs:
        raise TrialError("values.csv holds no row under mismatch")
    found = {}
    for (figure, where), values in pairs.items():
        if len(values) != 2:
            raise TrialError(f"values.csv: {figure} at {where} has "
                             f"{len(values)} values, not the pair about "
                             "the mean")
        low, high = sorted(values)
        mean, sigma = (low + high) / 2, (high - low) / 6
        found[figure, where] = (mean, sigma, mean - 3 * sigma,
                                mean - 3.9 * sigma)
    return found


def print_signoff(path):
    try:
        limits = mismatch_rows()
        found = signoff_bounds(path.read_text(), limits)
    except (TrialError, OSError) as error:
        print(f"trial: {error}", file=sys.stderr)
        return 1
    for (figure, where), (mean, sigma, three, nine) in sorted(found.items()):
        print(f"{figure:14s} {where:36s} mean {mean:.4f}  sigma "
              f"{1e3 * sigma:.2f} mV  mean-3s {three:.4f}  mean-3.9s "
              f"{nine:.4f}  limit {limits[figure]:.3f}  "
              f"{verdict(three, nine, limits[figure])}")
    return 0


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("sim_dir", type=Path)
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*")
    options = parser.parse_args(arguments)
    if options.sim_dir.name == "values.csv":
        return print_signoff(options.sim_dir)
    chosen = [c for c in CANDIDATES
              if not options.only or c.name in options.only]
    try:
        limits = mismatch_rows()
        window = current_window()
        for candidate in chosen:
            runs = run_candidate(options.sim_dir, options.out_dir, candidate,
                                 options.jobs)
            print(table(candidate, summary(runs, limits), *others(runs),
                        window),
                  flush=True)
    except (TrialError, OSError, KeyError) as error:
        print(f"trial: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
