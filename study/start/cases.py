#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# study/start/cases.py    paused ramps and mismatch starts of the bias line
# ------------------------------------------------------------------------------
# Reruns the bias bench's line of 400 slices, 80 taps and the rule's fill on
# the decks that signoff wrote: the trips of the VBP pull devices on a line
# of one slice, nominal and on 30 seeds of the kit's mismatch models; a VDD
# ramp that stops for 10 us at each detector's threshold and at 0.6 and
# 0.8 VDD; and the bench's four block starts on 30 seeds. With --only lines
# it prints the settling of VBP and VBC apart from the bench's own runs.
# One ngspice thread a run, each in its own folder.
#
#   python3 study/start/cases.py SIGNOFF_SIM_DIR OUT_DIR [--jobs N]
#                                [--only trips|paused|mismatch|lines]
#
# SIGNOFF_SIM_DIR is the folder that 'signoff sim signoff/zolin.toml bias
# --out SIGNOFF_SIM_DIR' wrote.

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_measure  # noqa: E402
from zolin import waveform  # noqa: E402
from zolin.waveform import WaveformError  # noqa: E402

LIMITS = ROOT / "signoff" / "zolin.limits.toml"
POINTS = ("tt_temp_-40", "tt_temp_27", "tt_temp_125",
          "ss_temp_-40", "ss_temp_27", "ss_temp_125")
MISMATCH_POINTS = ("ss_temp_125", "tt_temp_-40")
SAMPLES = 30

PAUSE = 10e-6          # s, at each paused level
AFTER = 5e-6           # s, run after the ramp ends, as in the bench
RAMPS = (10e-9, 10e-6)  # s, full ramps of the bench, whose slope is kept
SHARES = (0.6, 0.8)    # of VDD, paused at beside the detectors
SWEEP_STEP = 0.005     # V, of the threshold sweep
SWEEP_FROM = 0.1       # V; below it no device of the slice conducts
MERGE = 0.01           # V, thresholds closer than this are paused at once

# Gates of the three pull devices, as named in cdl/csl_bias_ref.cdl
DETECTORS = {"vbp_down": "xbias.dng", "vbp_up": "xbias.upg",
             "vbc_down": "xbias.vcg"}

# A pull device must stay off while the line current stays within 5 % of
# its operating value, the project's margin over the +-10 mV of
# bias_voh_error (about 3 % of the current at the replica's diode); in
# every sample, and at the mean less 4.5 sample sigmas (about 3 in a
# million parts)
UP_TRIP_LEAST = 1.05
DOWN_TRIP_MOST = 0.95
TRIP_SIGMAS = 4.5
TRIP_STEP = 0.002      # V, of the forced VBP sweep

# The bench's four block starts: (ramp, VBP held at)
STARTS = tuple((ramp, held) for ramp in ("10n", "10u") for held in ("vss", "vdd"))

FAILED = re.compile(r"^Error|failed!|no such vector|[Tt]imestep too small|"
                    r"checkvalid", re.M)


class CaseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limit of the specification
# ------------------------------------------------------------------------------

def start_limit(path=LIMITS):
    """Upper limit of the row bias_start_block in the locked limits, in us."""
    try:
        with open(path, "rb") as stream:
            specs = tomllib.load(stream)["spec"]
        row, = [spec for spec in specs if spec.get("name") == "bias_start_block"]
        return float(row["max"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: no bias_start_block limit: {error}") from None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def split(deck):
    """Header (through '.include cells.spice') and circuit of a bench deck."""
    lines = deck.splitlines()
    try:
        end = lines.index(".include cells.spice")
        control = lines.index(".control")
    except ValueError:
        raise CaseError("deck lacks '.include cells.spice' or '.control'") from None
    if control < end:
        raise CaseError("deck's '.control' comes before its cells")
    return lines[:end + 1], lines[end + 1:control]


def supply(header):
    """VDD of a deck, from the '.param vdd=' line of its header."""
    found = [match[1] for match in
             (re.fullmatch(r"\.param vdd=([0-9.]+)\s*", line) for line in header)
             if match]
    if len(found) != 1:
        raise CaseError("header has no single '.param vdd=' line")
    return float(found[0])


def mismatched(header, seed):
    """Header with the kit's mismatch libraries and the given seed, as
    signoff writes the header of a sample."""
    out, swapped, seeded = [], 0, 0
    for line in header:
        match = re.fullmatch(r"(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib) "
                             r"(\w+)", line)
        if match:
            if match[2].endswith("_mismatch"):
                raise CaseError(f"header is sampled already: {line}")
            line = f"{match[1]} {match[2]}_mismatch"
            swapped += 1
        elif re.fullmatch(r"\.option seed=\d+\s*", line):
            line = f".option seed={seed}"
            seeded += 1
        out.append(line)
    if swapped != 5 or seeded != 1:
        raise CaseError(f"header has {swapped} of 5 libraries and {seeded} "
                        "of 1 seed lines")
    return out


def with_supply(circuit, source):
    """Circuit with its VDD source line replaced."""
    found = [index for index, line in enumerate(circuit)
             if re.match(r"vdd\s+vdd\s+0\s", line)]
    if len(found) != 1:
        raise CaseError("circuit has no single 'vdd vdd 0' source")
    out = list(circuit)
    out[found[0]] = source
    return out


def paused_source(vdd, level, ramp):
    """PWL of VDD: up to level at the slope of a full ramp, held, then on."""
    if not 0 < level < vdd:
        raise CaseError(f"pause at {level} V is not inside 0 V to {vdd} V")
    slope = vdd / ramp
    first = level / slope
    second = first + PAUSE
    end = second + (vdd - level) / slope
    return (f"vdd vdd 0 pwl(0 0 {first:.6g} {level:.6g} {second:.6g} "
            f"{level:.6g} {end:.6g} {vdd:.6g})", end)


def control(lines):
    return [".control", "set num_threads = 1", "set wr_singlescale",
            "set wr_vecnames", "option noinit"] + lines + [".endc", ".end"]


def sweep_deck(header, circuit, vdd):
    probes = " ".join(f"v({node})" for node in DETECTORS.values())
    body = with_supply(circuit, f"vdd vdd 0 {vdd:.6g}")
    return "\n".join(header + body + control([
        "alterparam slices = 400",
        "reset",
        f"dc vdd 0 {vdd:.6g} {SWEEP_STEP}",
        f"wrdata sweep.txt {probes}"])) + "\n"


def operating_deck(header, circuit):
    """Closed loop on a line of one slice: slice current, replica error and
    the pull devices' gates."""
    probes = [("current", "i(vline)"),
              ("ro_error", "v(xbias.ro) - v(xbias.vref)")]
    probes += [(name, f"v({node})") for name, node in DETECTORS.items()]
    lines = ["alterparam slices = 1", "reset", "op"]
    for name, expression in probes:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return "\n".join(header + circuit + control(lines)) + "\n"


def trip_deck(header, circuit, vdd):
    """VBP forced from VDD down to 0 V on a line of one slice."""
    probes = " ".join(f"v({node})" for node in DETECTORS.values())
    return "\n".join(header + circuit + ["vforce vbp 0 0"] + control([
        "alterparam slices = 1",
        "reset",
        f"dc vforce {vdd:.6g} 0 -{TRIP_STEP}",
        f"wrdata trip.txt i(vline) {probes}"])) + "\n"


def paused_deck(header, circuit, vdd, level, ramp):
    source, end = paused_source(vdd, level, ramp)
    body = with_supply(circuit, source)
    return "\n".join(header + body + control([
        "alterparam slices = 400",
        "reset",
        f"tran 1n {end + AFTER:.6g} 0 2n",
        "wrdata start.txt v(vdd) v(vbp) v(vbc)"])) + "\n"


def start_deck(header, circuit, ramp, held):
    low = 1 if held == "vss" else 0
    return "\n".join(header + circuit + control([
        "alterparam slices = 400",
        "alterparam ramp_from = 0",
        f"alterparam rise = {ramp}",
        f"alterparam hold_low = {low}",
        f"alterparam hold_high = {1 - low}",
        "reset",
        f"let stop = {ramp} + {AFTER:g}",
        "tran 1n $&stop 0 2n",
        "wrdata start.txt v(vdd) v(vbp) v(vbc)"])) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def thresholds(vdd, gates, low=SWEEP_FROM, merge=MERGE):
    """Supplies at which a detector's gate crosses half of VDD, from low up.

    gates maps each detector to its gate voltages over the sweep vdd. A
    crossing is interpolated between samples; crossings closer than merge
    are one threshold. Returns sorted (supply, detector) pairs."""
    if len(vdd) < 2 or any(later <= earlier for earlier, later in zip(vdd, vdd[1:])):
        raise CaseError("sweep supply does not rise")
    found = []
    for name, values in gates.items():
        if len(values) != len(vdd):
            raise CaseError(f"{name}: {len(values)} values for {len(vdd)} supplies")
        for index in range(1, len(vdd)):
            if vdd[index - 1] < low:
                continue
            before = values[index - 1] - vdd[index - 1] / 2
            after = values[index] - vdd[index] / 2
            if before == 0 or before * after < 0:
                share = before / (before - after)
                at = vdd[index - 1] + share * (vdd[index] - vdd[index - 1])
                found.append((at, name))
    found.sort()
    merged = []
    for at, name in found:
        if merged and at - merged[-1][0] < merge:
            merged[-1] = (merged[-1][0], merged[-1][1] + "+" + name)
            continue
        merged.append((at, name))
    return merged


def trips(current, gates, vdd, operating):
    """Line current at which each VBP pull device switches, as a share of
    the operating current: the pull-down's gate falls below half of VDD as
    the current rises, and so does the pull-up's."""
    if operating <= 0:
        raise CaseError(f"operating current {operating} A is not positive")
    found = {}
    for name in ("vbp_down", "vbp_up"):
        values = gates[name]
        if len(values) != len(current):
            raise CaseError(f"{name}: {len(values)} values for "
                            f"{len(current)} currents")
        order = sorted(range(len(current)), key=lambda index: current[index])
        if values[order[0]] < vdd / 2:
            raise CaseError(f"{name}: gate is low already at the least current")
        for before, after in zip(order, order[1:]):
            if values[before] >= vdd / 2 > values[after]:
                share = ((values[before] - vdd / 2)
                         / (values[before] - values[after]))
                at = current[before] + share * (current[after] - current[before])
                found[name] = at / operating
                break
        else:
            raise CaseError(f"{name}: gate never falls below half of VDD")
    return found


def read_trip(path):
    """Line current and the pull devices' gates of a forced VBP sweep."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"trip file not found: {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = ["v-sweep", "i(vline)"] + [f"v({node})" for node in DETECTORS.values()]
    if not rows or [name.lower() for name in rows[0]] != names:
        raise CaseError(f"{path}: columns are not {' '.join(names)}")
    try:
        table = [[float(value) for value in row] for row in rows[1:]]
    except ValueError:
        raise CaseError(f"{path}: unreadable number") from None
    if len(table) < 2 or any(len(row) != len(names) for row in table):
        raise CaseError(f"{path}: rows do not hold {len(names)} values")
    current = [row[1] for row in table]
    gates = {name: [row[index + 2] for row in table]
             for index, name in enumerate(DETECTORS)}
    return current, gates


def read_operating(text):
    """{name: value} of the echo lines of an operating deck."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    wanted = {"current", "ro_error", *DETECTORS}
    if set(found) != wanted:
        raise CaseError(f"operating point lacks {sorted(wanted - set(found))}")
    return found


def start(path):
    """Start time in us after the ramp ends, and whether it is trusted."""
    table = waveform.read(path, ("v(vdd)", "v(vbp)", "v(vbc)"))
    settling = waveform.start_time(table.time, table["v(vdd)"],
                                   (table["v(vbp)"], table["v(vbc)"]),
                                   bias_measure.BAND, bias_measure.TRUST)
    if not settling.trusted:
        return 1e6 * settling.window, False
    return 1e6 * settling.time, True


def lines_settle(path):
    """Settling of VBP and of VBC alone after the ramp, in us; a line that
    moves in the run's last TRUST is given the whole run."""
    table = waveform.read(path, ("v(vdd)", "v(vbp)", "v(vbc)"))
    times = []
    for name in ("v(vbp)", "v(vbc)"):
        settling = waveform.start_time(table.time, table["v(vdd)"],
                                       (table[name],), bias_measure.BAND,
                                       bias_measure.TRUST)
        times.append(1e6 * (settling.time if settling.trusted
                            else settling.window))
    return tuple(times)


def worst(results):
    """The case with the longest start; an untrusted one counts as its run."""
    if not results:
        raise CaseError("no start to judge")
    return max(results, key=lambda item: item[1])


def misses(results, limit):
    """Cases whose start is over the limit or could not be trusted."""
    return [item for item in results if item[1] > limit or not item[2]]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    deck: str
    cells: Path


def simulate(run):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    (run.folder / "run.sp").write_text(run.deck)
    shutil.copy(run.cells, run.folder / "cells.spice")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    kit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", run.folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder,
                            capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    (run.folder / "run.log").write_text(text)
    if result.returncode != 0 or FAILED.search(text):
        raise CaseError(f"{run.folder}: ngspice failed, see run.log")
    return run


def run_all(runs, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(simulate, runs))


def read_sweep(path):
    """Supply and the detector gates of a DC sweep written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"sweep file not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = ["v-sweep"] + [f"v({node})" for node in DETECTORS.values()]
    if not lines or [name.lower() for name in lines[0]] != names:
        raise CaseError(f"{path}: columns are not {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CaseError(f"{path}:{number}: unreadable number") from None
        if len(rows[-1]) != len(names):
            raise CaseError(f"{path}:{number}: {len(rows[-1])} values, not {len(names)}")
    vdd = [row[0] for row in rows]
    gates = {name: [row[index + 1] for row in rows]
             for index, name in enumerate(DETECTORS)}
    return vdd, gates


def point_decks(sim_dir, point):
    folder = Path(sim_dir) / "spec" / "bias" / point
    deck_path, cells = folder / "run.sp", folder / "cells.spice"
    if not deck_path.is_file() or not cells.is_file():
        raise CaseError(f"{folder}: no run.sp or cells.spice from signoff sim")
    header, circuit = split(deck_path.read_text())
    return header, circuit, supply(header), cells


def paused_cases(sim_dir, out_dir, jobs):
    """[(case, start, trusted)] of every paused ramp, and the thresholds."""
    sweeps, found = [], {}
    for point in POINTS:
        header, circuit, vdd, cells = point_decks(sim_dir, point)
        sweeps.append(Run(out_dir / "sweep" / point,
                          sweep_deck(header, circuit, vdd), cells))
    for run, point in zip(run_all(sweeps, jobs), POINTS):
        vdd, gates = read_sweep(run.folder / "sweep.txt")
        found[point] = thresholds(vdd, gates)

    runs, cases = [], []
    for point in POINTS:
        header, circuit, vdd, cells = point_decks(sim_dir, point)
        levels = [(at, name) for at, name in found[point]]
        levels += [(share * vdd, f"{share:g} VDD") for share in SHARES]
        for at, name in sorted(levels):
            for ramp in RAMPS:
                tag = f"{point}_{at:.3f}V_{ramp * 1e9:g}ns"
                runs.append(Run(out_dir / "paused" / tag,
                                paused_deck(header, circuit, vdd, at, ramp),
                                cells))
                cases.append(f"{point}, pause at {at:.3f} V ({name}), "
                             f"ramp {ramp * 1e9:g} ns")
    results = []
    for run, case in zip(run_all(runs, jobs), cases):
        results.append((case, *start(run.folder / "start.txt")))
    return results, found


def trip_cases(sim_dir, out_dir, jobs, samples=SAMPLES):
    """Operating point and trips of every point, nominal (seed 0) and on
    every seed: [(point, seed, operating, trips)]."""
    runs, keys = [], []
    for point in POINTS:
        header, circuit, vdd, cells = point_decks(sim_dir, point)
        for seed in range(samples + 1):
            head = header if seed == 0 else mismatched(header, seed)
            folder = out_dir / "trip" / f"{point}_{seed}"
            runs.append(Run(folder / "op", operating_deck(head, circuit), cells))
            runs.append(Run(folder / "sweep", trip_deck(head, circuit, vdd), cells))
            keys.append((point, seed, vdd))
    done = run_all(runs, jobs)
    results = []
    for index, (point, seed, vdd) in enumerate(keys):
        op_run, sweep_run = done[2 * index], done[2 * index + 1]
        operating = read_operating((op_run.folder / "run.log").read_text())
        current, gates = read_trip(sweep_run.folder / "trip.txt")
        results.append((point, seed, operating,
                        trips(current, gates, vdd, operating["current"])))
    return results


def trip_misses(results, up_least=UP_TRIP_LEAST, down_most=DOWN_TRIP_MOST):
    return [(point, seed, found) for point, seed, _, found in results
            if found["vbp_up"] < up_least or found["vbp_down"] > down_most]


def trip_bounds(values, sigmas=TRIP_SIGMAS):
    """Mean, sample sigma, and the mean less and plus sigmas sample sigmas."""
    if len(values) < 2:
        raise CaseError(f"{len(values)} samples give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - sigmas * sigma, mean + sigmas * sigma


def bench_starts(sim_dir, point):
    """{(ramp, held): start in us} that the bench's own measurement printed."""
    log = Path(sim_dir) / "spec" / "bias" / point / "post.log"
    if not log.is_file():
        raise CaseError(f"{log}: no measurement of the bench")
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"bias_start_block = ([0-9.]+)\s+start_400_(\w+)_(\w+)",
                             line.strip())
        if match:
            found[(match[2], match[3])] = float(match[1])
    if set(found) != set(STARTS):
        raise CaseError(f"{log}: block starts {sorted(found)}, not {list(STARTS)}")
    return found


def mismatch_cases(sim_dir, out_dir, jobs, samples=SAMPLES):
    """[(case, start, trusted)] on every seed, and for each point the
    nominal starts of these decks beside the bench's own figures."""
    runs, cases, nominal = [], [], []
    for point in MISMATCH_POINTS:
        header, circuit, _, cells = point_decks(sim_dir, point)
        for ramp, held in STARTS:
            runs.append(Run(out_dir / "mismatch" / f"{point}_0_{ramp}_{held}",
                            start_deck(header, circuit, ramp, held), cells))
            cases.append((point, 0, (ramp, held)))
        for seed in range(1, samples + 1):
            sampled = mismatched(header, seed)
            for ramp, held in STARTS:
                tag = f"{point}_{seed}_{ramp}_{held}"
                runs.append(Run(out_dir / "mismatch" / tag,
                                start_deck(sampled, circuit, ramp, held), cells))
                cases.append((point, seed, (ramp, held)))
    results = []
    for run, (point, seed, (ramp, held)) in zip(run_all(runs, jobs), cases):
        time, trusted = start(run.folder / "start.txt")
        if seed == 0:
            nominal.append((point, ramp, held, time,
                            bench_starts(sim_dir, point)[(ramp, held)]))
            continue
        results.append((f"{point}, seed {seed}, {ramp} ramp, VBP at {held}",
                        time, trusted))
    return results, nominal


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(title, results, limit):
    case, time, trusted = worst(results)
    lines = [f"{title}: {len(results)} starts, longest {time:.3f} us "
             f"({case}{'' if trusted else ', not settled'}), limit {limit:g} us"]
    missed = misses(results, limit)
    lines.append(f"{title}: {len(missed)} listed misses")
    for case, time, trusted in missed:
        lines.append(f"  miss  {time:.3f} us  {case}"
                     f"{'' if trusted else ', not settled'}")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("sim_dir", type=Path)
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", choices=("paused", "mismatch", "lines",
                                           "trips"))
    options = parser.parse_args(arguments)

    limit = start_limit()
    lines = []
    if options.only == "lines":
        for point in POINTS:
            folder = options.sim_dir / "spec" / "bias" / point
            for ramp, held in STARTS:
                vbp, vbc = lines_settle(folder / f"start_400_{ramp}_{held}.txt")
                lines.append(f"{point} {ramp} {held}  VBP {vbp:.3f} us  "
                             f"VBC {vbc:.3f} us")
        print("\n".join(lines))
        return 0
    if options.only in (None, "trips"):
        results = trip_cases(options.sim_dir, options.out_dir, options.jobs)
        bound_misses = []
        for point in POINTS:
            mine = [item for item in results if item[0] == point]
            (_, _, operating, found), = [item for item in mine if item[1] == 0]
            sampled = [item for item in mine if item[1] > 0]
            errors = [item[2]["ro_error"] for item in sampled]
            up = trip_bounds([item[3]["vbp_up"] for item in sampled])
            down = trip_bounds([item[3]["vbp_down"] for item in sampled])
            lines.append(
                f"trips {point}: nominal I {1e6 * operating['current']:.2f} uA, "
                f"down {found['vbp_down']:.3f} I, up {found['vbp_up']:.3f} I; "
                f"{len(sampled)} samples: down {down[0]:.3f} I, sigma "
                f"{down[1]:.3f}, at most {max(item[3]['vbp_down'] for item in sampled):.3f}, "
                f"bound {down[3]:.3f}; up {up[0]:.3f} I, sigma {up[1]:.3f}, at "
                f"least {min(item[3]['vbp_up'] for item in sampled):.3f}, bound "
                f"{up[2]:.3f}; RO - VREF {1e3 * min(errors):.1f} mV to "
                f"{1e3 * max(errors):.1f} mV")
            if up[2] < UP_TRIP_LEAST:
                bound_misses.append(f"{point}: pull-up at {up[2]:.3f} I at the "
                                    f"mean less {TRIP_SIGMAS:g} sample sigmas")
            if down[3] > DOWN_TRIP_MOST:
                bound_misses.append(f"{point}: pull-down at {down[3]:.3f} I at "
                                    f"the mean plus {TRIP_SIGMAS:g} sample sigmas")
        missed = trip_misses(results)
        lines.append(f"trips: {len(missed) + len(bound_misses)} listed misses "
                     f"(pull-up below {UP_TRIP_LEAST} I or pull-down above "
                     f"{DOWN_TRIP_MOST} I)")
        for point, seed, found in missed:
            lines.append(f"  miss  {point}, seed {seed}: down "
                         f"{found['vbp_down']:.3f} I, up {found['vbp_up']:.3f} I")
        for text in bound_misses:
            lines.append(f"  miss  {text}")
    if options.only in (None, "paused"):
        results, found = paused_cases(options.sim_dir, options.out_dir,
                                      options.jobs)
        for point in POINTS:
            levels = ", ".join(f"{at:.3f} V ({name})" for at, name in found[point])
            lines.append(f"thresholds {point}: {levels or 'none'}")
        for case, time, trusted in results:
            lines.append(f"paused  {time:.3f} us  {case}"
                         f"{'' if trusted else ', not settled'}")
        lines += report("paused", results, limit)
    if options.only in (None, "mismatch"):
        results, nominal = mismatch_cases(options.sim_dir, options.out_dir,
                                          options.jobs)
        for point, ramp, held, ours, bench in nominal:
            lines.append(f"nominal {point} {ramp} ramp, VBP at {held}: "
                         f"{ours:.3f} us here, {bench:.3f} us by the bench")
        for point in MISMATCH_POINTS:
            mine = [item for item in results if item[0].startswith(point + ",")]
            lines += report(f"mismatch {point}", mine, limit)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CaseError, WaveformError) as error:
        print(f"cases.py: {error}", file=sys.stderr)
        sys.exit(1)
