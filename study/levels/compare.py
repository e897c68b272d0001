# ------------------------------------------------------------------------------
# study/levels/compare.py    V_TH and headroom against second figures
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125")

# Ratio of the second figure to the simulated one
LOW  = 0.70
HIGH = 1.30

FIGURES = ("vdd_v", "voh_v", "vbp_v", "vbc_v",
           "vsd_mp_v", "vdss_mp_v", "vsd_mc_v", "vdss_mc_v", "stack_v",
           "vt_md_v", "vth_v", "vt_ml_v", "ml_share_pct",
           "head_start_ua", "knee_v", "headroom_v", "onset_headroom_v",
           "vdss_headroom_v")

NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


class CompareError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def figures(text, source):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "figure":
            continue
        if len(fields) != 3 or not NUMBER.fullmatch(fields[2]):
            raise CompareError(f"{source}: unreadable line '{line.strip()}'")
        name, value = fields[1], float(fields[2])
        if name in found:
            raise CompareError(f"{source}: {name} given twice")
        if not math.isfinite(value):
            raise CompareError(f"{source}: {name} is {value}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CompareError(f"{source}: missing {' '.join(missing)}")
    return found


def gain_ratio(text, source):
    """Gv = (W/L)_L / (W/L)_D of csl_inv_x1 in the simulated netlist."""
    sizes, inside = {}, False
    for line in text.lower().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "csl_inv_x1"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0] in ("xml", "xmd"):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                width = float(values["w"].removesuffix("u"))
                length = float(values["l"].removesuffix("u"))
            except (KeyError, ValueError):
                raise CompareError(f"{source}: unreadable size of {fields[0]}")
            units = {values["w"][-1], values["l"][-1]}
            if fields[0] in sizes or units != {"u"} or width <= 0 or length <= 0:
                raise CompareError(f"{source}: unreadable size of {fields[0]}")
            sizes[fields[0]] = width / length
    if set(sizes) != {"xml", "xmd"}:
        raise CompareError(f"{source}: M_L or M_D of csl_inv_x1 not found")
    return sizes["xml"] / sizes["xmd"]


# ------------------------------------------------------------------------------
# Second figures
# ------------------------------------------------------------------------------

def threshold(values, gv):
    """(predicted, simulated) V_TH - V_t of Table I, V_t of M_L at V_TH."""
    vt = values["vt_ml_v"]
    if not gv > 1:
        raise CompareError(f"Gv of {gv} is not above 1")
    if not values["voh_v"] > values["vth_v"] > vt:
        raise CompareError("levels out of order: V_OH, V_TH and V_t "
                           f"{values['voh_v']}, {values['vth_v']}, {vt}")
    predicted = (values["voh_v"] - vt) / math.sqrt(1 + gv)
    return predicted, values["vth_v"] - vt


def headroom(values):
    """(second figure, terminal knee) headroom in V."""
    knee = values["headroom_v"]
    if not knee > 0:
        raise CompareError(f"knee headroom of {knee} V is not positive")
    return values["vdss_headroom_v"], knee


def ratio(second, simulated):
    result = second / simulated
    if not math.isfinite(result) or result <= 0:
        raise CompareError(f"ratio {second} / {simulated} is not positive")
    return result


def row(corner, second, simulated):
    return corner, second, simulated, ratio(second, simulated)


def within(value):
    return LOW <= value <= HIGH


def worst(rows):
    """Row whose ratio lies furthest from 1."""
    if not rows:
        raise CompareError("no corner to judge")
    return max(rows, key=lambda entry: abs(entry[-1] - 1))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def judge(folder):
    folder = Path(folder)
    netlist = folder / "schematic.inc"
    if not netlist.is_file():
        raise CompareError(f"{netlist}: missing")
    gv = gain_ratio(netlist.read_text(), netlist.name)

    logs = {}
    for corner in CORNERS:
        log = folder / corner / "levels.log"
        if not log.is_file():
            raise CompareError(f"{log}: missing")
        logs[corner] = figures(log.read_text(), f"{corner}/levels.log")

    thresholds = [row(corner, *threshold(values, gv))
                  for corner, values in logs.items()]
    headrooms = [row(corner, *headroom(values))
                 for corner, values in logs.items()]
    return gv, logs, thresholds, headrooms


def table(title, header, rows):
    lines = [title, "  ".join(f"{word:>10}" for word in header)]
    for corner, *values in rows:
        cells = [f"{corner:>10}"] + [f"{value:10.4f}" for value in values]
        lines.append("  ".join(cells))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: compare.py RUN_FOLDER")
    try:
        gv, logs, thresholds, headrooms = judge(argv[1])
    except CompareError as error:
        sys.exit(f"compare.py: {error}")

    devices = [(corner, values["voh_v"], values["vsd_mp_v"], values["vdss_mp_v"],
                values["vsd_mc_v"], values["vdss_mc_v"], values["stack_v"])
               for corner, values in logs.items()]
    print(table("Stack at V_OH (V)",
                ("corner", "V_OH", "V_SD M_P", "vdss M_P", "V_SD M_C",
                 "vdss M_C", "stack"), devices))
    print()
    print(table(f"V_TH - V_t (V), Gv = {gv:g}, V_t of M_L at V_TH",
                ("corner", "Table I", "simulated", "ratio"), thresholds))
    print()
    print(table("Headroom (V)",
                ("corner", "onset", "from vdss", "knee", "ratio"),
                [(corner, logs[corner]["onset_headroom_v"], *rest)
                 for corner, *rest in headrooms]))
    print()

    misses = []
    for name, rows in (("V_TH", thresholds), ("headroom", headrooms)):
        for corner, *_, value in rows:
            if not within(value):
                misses.append(f"{name} at {corner}: ratio {value:.3f}")
        corner, *_, value = worst(rows)
        print(f"{name}: worst ratio {value:.3f} at {corner}, "
              f"band {LOW:.2f} to {HIGH:.2f}")
    if misses:
        print("MISS\n  " + "\n  ".join(misses))
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
