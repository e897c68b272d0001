# ------------------------------------------------------------------------------
# study/spike/hand.py    step spikes against equations (7) and (8)
# ------------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Study corner, its process and temperature, and the folder of the bench run
CORNERS = {
    "tt_m40": ("tt", -40.0, "tt_temp_-40"),
    "tt_27":  ("tt", 27.0,  "tt_temp_27"),
    "tt_125": ("tt", 125.0, "tt_temp_125"),
    "ss_m40": ("ss", -40.0, "ss_temp_-40"),
    "ss_27":  ("ss", 27.0,  "ss_temp_27"),
    "ss_125": ("ss", 125.0, "ss_temp_125"),
}
EDGES = ("fall", "rise")
LOADS = ("rated", "fo1")
POINTS = 21

# Ratio of the hand figure to the simulated one
LOW  = 0.70
HIGH = 1.30

NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


class HandError(Exception):
    pass


# ------------------------------------------------------------------------------
# Junction of M_C's drain on Y
# ------------------------------------------------------------------------------
# sg13g2_moslv_parm.lib, model sg13g2_lv_pmos_psp (JUNCAP2, swjuncap = 3)
@dataclass(frozen=True)
class Junction:
    cjor: float      # F/m2 or F/m at trj
    vbir: float      # V
    grading: float
    bandgap: float   # V, phig


JUNCTIONS = {
    "bottom": Junction(0.00086306, 0.7686, 0.3618, 1.204),
    "sti":    Junction(3.1915e-11, 1.7036, 0.2548, 0.8186),
    "gate":   Junction(2.7474e-11, 1.399,  0.6475, 1.65),
}
TRJ = 21.0

# sg13g2_lv_pmos_cjorbot, cjorsti and cjorgat of cornerMOSlv.lib
CORNER_SCALE = {"tt": 1.00, "ss": 1.08}

# One shared strip of 1 um between M_C's two fingers (python -m zolin.build
# report). The gate edges are taken at the drawn width.
DRAIN = {"bottom": 0.380e-12, "sti": 0.760e-6, "gate": 2.000e-6}

BOLTZMANN = 1.3806505e-23
CHARGE    = 1.6021918e-19
KELVIN    = 273.15
VBI_LOW   = 0.05


def built_in(junction, temperature):
    """Built-in voltage of JUNCAP2 at temperature (degrees C)."""
    reference = KELVIN + TRJ
    device = KELVIN + temperature
    ratio = device / reference
    thermal_reference = BOLTZMANN / CHARGE * reference
    thermal = BOLTZMANN / CHARGE * device

    def bandgap(kelvin):
        return junction.bandgap - 7.02e-4 * kelvin * kelvin / (1108.0 + kelvin)

    factor = ratio ** 1.5 * math.exp(0.5 * (bandgap(reference) / thermal_reference
                                            - bandgap(device) / thermal))
    unlimited = junction.vbir * ratio - 2.0 * thermal * math.log(factor)
    return unlimited + thermal * math.log(1.0 + math.exp((VBI_LOW - unlimited)
                                                         / thermal))


def junction_capacitance(reverse, temperature, process, drain=DRAIN):
    """C_CS in F: bottom, STI edge and gate edge at reverse bias in V."""
    if reverse < 0:
        raise HandError(f"reverse bias {reverse} V is forward")
    if process not in CORNER_SCALE:
        raise HandError(f"no junction scale for process {process}")
    total = 0.0
    for part, junction in JUNCTIONS.items():
        vbi = built_in(junction, temperature)
        zero = junction.cjor * CORNER_SCALE[process] * (junction.vbir / vbi) ** junction.grading
        total += drain[part] * zero * (1.0 + reverse / vbi) ** -junction.grading
    return total


# ------------------------------------------------------------------------------
# Equations (7) and (8)
# ------------------------------------------------------------------------------

def spike_ratio(edge, c_cs, c_eq, gv):
    """|I_MAX / I|: (7) for a falling output, (8) for a rising one."""
    if c_cs <= 0 or c_eq <= 0:
        raise HandError(f"capacitances {c_cs} and {c_eq} must be positive")
    share = c_cs / (c_eq + c_cs)
    if edge == "fall":
        return (gv - 1.0) * share
    if edge == "rise":
        return share
    raise HandError(f"no edge {edge}")


def gain_ratio(path=ROOT / "zolin" / "design_values.toml"):
    with open(path, "rb") as stream:
        gv = tomllib.load(stream)["stage"]["gv"]
    if not gv > 1:
        raise HandError(f"Gv of {gv} is not above 1")
    return float(gv)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def number(word, source):
    if not NUMBER.fullmatch(word):
        raise HandError(f"{source}: unreadable number '{word}'")
    value = float(word)
    if not math.isfinite(value):
        raise HandError(f"{source}: {word} is not finite")
    return value


def read_ceq(text, source):
    """Levels and, per edge and load, (V_Y, C total, C to the supply)."""
    levels, caps = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["level"]:
            if len(fields) != 3:
                raise HandError(f"{source}: unreadable line '{line.strip()}'")
            levels[fields[1]] = number(fields[2], source)
        elif fields[:1] == ["cap"]:
            if len(fields) != 6 or fields[1] not in EDGES or fields[2] not in LOADS:
                raise HandError(f"{source}: unreadable line '{line.strip()}'")
            point = tuple(number(word, source) for word in fields[3:])
            caps.setdefault((fields[1], fields[2]), []).append(point)

    missing = [name for name in ("vdd", "voh", "vol") if name not in levels]
    if missing:
        raise HandError(f"{source}: missing level {' '.join(missing)}")
    for edge in EDGES:
        for load in LOADS:
            points = caps.get((edge, load), [])
            if len(points) != POINTS:
                raise HandError(f"{source}: {len(points)} points for {edge} "
                                f"{load}, not {POINTS}")
            outputs = [output for output, _, _ in points]
            if outputs != sorted(outputs) or \
               abs(outputs[0] - levels["vol"]) > 1e-4 or \
               abs(outputs[-1] - levels["voh"]) > 1e-4:
                raise HandError(f"{source}: {edge} {load} does not run from "
                                "V_OL to V_OH")
            if any(supply <= 0 or total <= supply for _, total, supply in points):
                raise HandError(f"{source}: {edge} {load} has a capacitance "
                                "out of order")
    return levels, caps


def read_bench(text, source):
    """Figures 'name = value  note' that spike_measure.py prints."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=":
            found[fields[0]] = number(fields[2], source)
    return found


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def swing_average(points):
    """C_EQ over the swing, the charge that moves Y from V_OL to V_OH
    divided by the swing."""
    charge = sum((v1 - v0) * ((t0 - s0) + (t1 - s1)) / 2
                 for (v0, t0, s0), (v1, t1, s1) in zip(points, points[1:]))
    return charge / (points[-1][0] - points[0][0])


def edge_start(edge, points):
    """(C_EQ, C to the supply) where the edge starts: V_OH for a fall."""
    _, total, supply = points[-1] if edge == "fall" else points[0]
    return total - supply, supply


def ratio(hand, simulated):
    result = hand / simulated
    if not math.isfinite(result) or result <= 0:
        raise HandError(f"ratio {hand} / {simulated} is not positive")
    return result


def within(value):
    return LOW <= value <= HIGH


@dataclass(frozen=True)
class Row:
    corner: str
    edge: str
    load: str
    simulated: float
    c_cs: float
    c_eq: float
    reference: float
    c_supply: float
    c_eq_start: float
    start: float


def compare(corner, process, temperature, levels, caps, bench, gv):
    rows = []
    for edge in EDGES:
        level = levels["voh"] if edge == "fall" else levels["vol"]
        c_cs = junction_capacitance(levels["vdd"] - level, temperature, process)
        for load in LOADS:
            name = f"i_max_{edge}_{load}_step"
            if name not in bench:
                raise HandError(f"{corner}: bench figure {name} missing")
            c_eq = swing_average(caps[edge, load])
            c_eq_start, c_supply = edge_start(edge, caps[edge, load])
            rows.append(Row(corner, edge, load, bench[name], c_cs, c_eq,
                            spike_ratio(edge, c_cs, c_eq, gv), c_supply,
                            c_eq_start,
                            spike_ratio(edge, c_supply, c_eq_start, gv)))
    return rows


def judge(folder):
    folder = Path(folder)
    gv = gain_ratio()
    rows = []
    for corner, (process, temperature, point) in CORNERS.items():
        log = folder / corner / "ceq.log"
        post = folder / "signoff" / "spec" / "spike" / point / "post.log"
        for path in (log, post):
            if not path.is_file():
                raise HandError(f"{path}: missing")
        levels, caps = read_ceq(log.read_text(), f"{corner}/ceq.log")
        bench = read_bench(post.read_text(), f"{point}/post.log")
        rows += compare(corner, process, temperature, levels, caps, bench, gv)
    return gv, rows


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: hand.py RUN_FOLDER")
    try:
        gv, rows = judge(argv[1])
    except HandError as error:
        sys.exit(f"hand.py: {error}")

    print(f"Gv = {gv:g}, band {LOW:.2f} to {HIGH:.2f} of the simulated step "
          "figure; capacitances in fF")
    print(f"{'corner':>7} {'edge':>5} {'load':>6} {'sim':>7} {'C_CS':>6} "
          f"{'C_EQ':>6} {'hand':>7} {'ratio':>6} {'C_S':>6} {'C_EQ0':>6} "
          f"{'start':>7} {'ratio':>6}")
    misses = {"reference": 0, "start": 0}
    for row in rows:
        first = ratio(row.reference, row.simulated)
        second = ratio(row.start, row.simulated)
        misses["reference"] += not within(first)
        misses["start"] += not within(second)
        print(f"{row.corner:>7} {row.edge:>5} {row.load:>6} "
              f"{row.simulated:7.4f} {1e15 * row.c_cs:6.3f} "
              f"{1e15 * row.c_eq:6.2f} {row.reference:7.4f} {first:6.3f} "
              f"{1e15 * row.c_supply:6.3f} {1e15 * row.c_eq_start:6.2f} "
              f"{row.start:7.4f} {second:6.3f}")
    for form, count in misses.items():
        print(f"{form}: {len(rows) - count} of {len(rows)} within the band")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
