# ------------------------------------------------------------------------------
# zolin/procedure.py    design procedure of the x1 stage
# ------------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from zolin import design, model, params
from zolin.stages import StageSize

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "zolin" / "design_inputs.toml"
LIMITS = ROOT / "signoff" / "zolin.limits.toml"
POINTS = model.POINTS


class ProcedureError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    vdd: dict
    nm: float
    swing: float
    voh: float
    current: tuple


@dataclass(frozen=True)
class Point:
    corner: str
    temp: int
    vdd: float
    voh: float
    current: float
    nm_h: float
    nm_l: float
    swing: float
    table_nm_h: float
    table_nm_l: float
    vsat_p: float
    vsat_c: float

    @property
    def room(self):
        """VDD - V_OH - V_sat of M_P - V_sat of M_C."""
        return self.vdd - self.voh - self.vsat_p - self.vsat_c


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProcedureError(f"{path}: {error}") from None


def read_limits(path=LIMITS):
    table = _toml(path)
    vdd = {row.get("process"): row.get("vdd")
           for row in table.get("corner", [])}
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        limits = Limits(vdd={corner: float(vdd[corner])
                             for corner in ("tt", "ss")},
                        nm=max(float(rows["nm_h"]["min"]),
                               float(rows["nm_l"]["min"])),
                        swing=float(rows["swing"]["min"]),
                        voh=float(rows["voh"]["min"]),
                        current=(1e-6 * float(rows["bias_current"]["min"]),
                                 1e-6 * float(rows["bias_current"]["max"])))
    except (KeyError, TypeError, ValueError) as error:
        raise ProcedureError(f"{path}: no usable {error}") from None
    return limits


def read_inputs(path=INPUTS):
    table = _toml(path)
    expected = {"procedure", "reference", "stage", "bias", "start_up"}
    if set(table) != expected:
        raise ProcedureError(f"{path}: sections {sorted(table)}, expected "
                             f"{sorted(expected)}")
    for section in table.values():
        for name, value in section.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or value <= 0:
                raise ProcedureError(f"{path}: {name} = {value!r} is not a "
                                     "positive number")
    return table


# ------------------------------------------------------------------------------
# One candidate at every corner-temperature
# ------------------------------------------------------------------------------

def evaluate(k, gv, size, parameters, limits, levels=True):
    """Model figures of the stage with V_OH = k VDD, as the loop sets it.

    Without levels the noise margins are left at infinity, for a first pass
    over the candidates."""
    size = replace(size, gv=gv)
    points = []
    for corner, temp in POINTS:
        values = {name: parameters[(corner, temp, name)]
                  for name in ("ML", "MD", "MP", "MC")}
        vdd = limits.vdd[corner]
        voh = k * vdd
        logic, diode, _ = model.stage_devices(values, size, temp=temp)
        if voh <= diode.vt:
            raise ProcedureError(f"k = {k} puts V_OH below V_t at {corner} "
                                 f"{temp} C")
        current = diode.current(voh, voh)
        solved = {"nm_h": math.inf, "nm_l": math.inf, "swing": math.inf}
        table = solved
        if levels:
            solved = model.solved_levels(logic, diode, current, voh,
                                         points=400)
            table = model.table_one(values["MD"]["vt"], values["MD"]["n"],
                                    gv, voh)
        source, cascode = values["MP"], values["MC"]
        beta_p = 1e-6 * source["kp_ua"] * size.wp / size.lp
        beta_c = 1e-6 * cascode["kp_ua"] * size.wc / size.lc
        points.append(Point(
            corner, temp, vdd, voh, current, solved["nm_h"], solved["nm_l"],
            solved["swing"], table["nm_h"], table["nm_l"],
            math.sqrt(2 * current / (source["n"] * beta_p)),
            math.sqrt(2 * current / (cascode["n"] * beta_c))))
    return points


def failures(points, limits, rules):
    """Why a candidate fails, or an empty list."""
    low, high = limits.current
    guard = rules["current_guard"]
    target = limits.nm + rules["nm_guard_mismatch"] + rules["nm_guard_model"]
    found = []
    for point in points:
        where = f"{point.corner} {point.temp} C"
        if point.current > high / (1 + guard):
            found.append(f"I {1e6 * point.current:.2f} uA at {where}")
        if point.current < low * (1 + guard):
            found.append(f"I {1e6 * point.current:.2f} uA at {where}")
        if min(point.nm_h, point.nm_l) < target:
            found.append(f"NM {min(point.nm_h, point.nm_l):.3f} V at {where}")
        if point.swing < limits.swing + rules["nm_guard_mismatch"]:
            found.append(f"swing {point.swing:.3f} V at {where}")
        if point.vdd - point.voh < limits.voh:
            found.append(f"VDD - V_OH {point.vdd - point.voh:.3f} V at {where}")
        if point.room < 0:
            found.append(f"V_sat {point.vsat_p + point.vsat_c:.3f} V over "
                         f"VDD - V_OH at {where}")
    return found


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def candidates(strips):
    """k on the divider's links that leave both comparator taps on a link."""
    found = []
    for above in range(1, strips):
        k = round(1 - above / strips, 6)
        try:
            design.divider_links({"divider_strips": strips, "k": k})
        except design.DesignError:
            continue
        found.append(k)
    return found


def better(candidate, best):
    """Higher worst-case current first, then the smaller Gv."""
    if best is None:
        return True
    _, gv, current = candidate[:3]
    if abs(current - best[2]) > 1e-12:
        return current > best[2]
    return gv < best[1]


def choose(size, parameters, limits, rules, strips):
    """Largest worst-case current in the window, then the smallest Gv.

    Returns the choice and, per k, the smallest Gv that meets every rule."""
    steps = round((rules["gv_high"] - rules["gv_low"]) / rules["gv_step"])
    gains = [round(rules["gv_low"] + rules["gv_step"] * i, 6)
             for i in range(steps + 1)]
    table = []
    best = None
    for k in candidates(strips):
        first = None
        nearest = None
        for gv in gains:
            try:
                found = failures(evaluate(k, gv, size, parameters, limits,
                                          levels=False), limits, rules)
                if not found:
                    points = evaluate(k, gv, size, parameters, limits)
                    found = failures(points, limits, rules)
            except (ProcedureError, model.ModelError) as error:
                found = [str(error)]
            if found:
                if nearest is None or len(found) < len(nearest[1]):
                    nearest = (gv, found)
                continue
            current = max(point.current for point in points)
            if first is None:
                first = (gv, points)
            if better((k, gv, current), best):
                best = (k, gv, current, points)
        table.append((k, first or nearest))
    if best is None:
        raise ProcedureError("no k on the divider and no Gv meets every rule")
    return best, table


def width_of_source(points, size, parameters):
    """Step 6: the narrowest M_P of length lp whose V_sat fits every point."""
    narrowest = 0.0
    for point in points:
        source = parameters[(point.corner, point.temp, "MP")]
        room = point.vdd - point.voh - point.vsat_c
        if room <= 0:
            raise ProcedureError(f"M_C alone takes VDD - V_OH at "
                                 f"{point.corner} {point.temp} C")
        squares = 2 * point.current / (source["n"] * 1e-6 * source["kp_ua"]
                                       * room ** 2)
        narrowest = max(narrowest, squares * size.lp)
    return narrowest


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def _number(value):
    if isinstance(value, int):
        return str(value)
    return repr(round(value, 6))


def _section(title, name, values):
    rule = f"# -- {title} "
    lines = [rule + "-" * (80 - len(rule)), f"[{name}]"]
    width = max(len(key) for key in values)
    lines += [f"{key:<{width}} = {_number(value)}"
              for key, value in values.items()]
    return lines + [""]


HEADER = """\
# ------------------------------------------------------------------------------
# design_values.toml    design values read by the layout generator
# ------------------------------------------------------------------------------
# Generated by zolin/procedure.py (make design) from zolin/design_inputs.toml,
# params/sg13g2_lv.toml and signoff/zolin.limits.toml; never edited by hand.
# k, gv and wp are the procedure's, lp is the bias slice's copy_length, and
# the rest are its inputs.
# Widths and lengths in um; a width is the sum over all fingers.
"""


def render(inputs, k, gv, wp):
    stage = inputs["stage"]
    reference = dict(k=k, **inputs["reference"])
    values = {"gv": gv, "wl": stage["wl"], "ll": stage["ll"],
              "l_fingers": stage["l_fingers"], "wd": stage["wd"], "wp": wp,
              "lp": inputs["bias"]["copy_length"], "wc": stage["wc"],
              "lc": stage["lc"]}
    lines = [HEADER]
    lines += _section("supply and reference", "reference", reference)
    lines += _section("x1 stage", "stage", values)
    lines += _section("bias slice", "bias", inputs["bias"])
    lines += _section("start-up of the bias slice", "start_up",
                      inputs["start_up"])
    return "\n".join(lines).rstrip("\n") + "\n"


def run(inputs, parameters, limits):
    stage = inputs["stage"]
    rules = inputs["procedure"]
    size = StageSize(gv=1.0, wp=rules["wp_band"],
                     lp=inputs["bias"]["copy_length"], wc=stage["wc"],
                     lc=stage["lc"], wl=stage["wl"], ll=stage["ll"],
                     l_fingers=stage["l_fingers"], wd=stage["wd"])
    (k, gv, _, points), table = choose(
        size, parameters, limits, rules,
        inputs["reference"]["divider_strips"])
    narrowest = width_of_source(points, size, parameters)
    return k, gv, rules["wp_band"], narrowest, points, table, size


def summary(k, gv, wp, narrowest, points, table, size, limits, rules):
    target = limits.nm + rules["nm_guard_mismatch"] + rules["nm_guard_model"]
    low, high = limits.current
    lines = [
        f"step 1  I within {1e6 * low * (1 + rules['current_guard']):.2f} uA "
        f"to {1e6 * high / (1 + rules['current_guard']):.2f} uA at every "
        "corner-temperature, as high as the window allows",
        f"step 2  NM_H and NM_L of the solved stage at least {target:.3f} V",
        f"step 3  M_L {size.l_fingers} x {size.wl} um / {size.ll} um",
        f"step 4  k = {k}, Gv = {gv}",
        f"step 5  VDD - V_OH against V_sat of M_P and of M_C",
        f"step 6  M_P at least {narrowest:.2f} um / {size.lp} um; drawn "
        f"{wp} um / {size.lp} um", "",
        "smallest Gv meeting every rule, per k",
        f"{'k':>6}{'Gv':>6}{'I low':>9}{'I high':>9}{'NM':>8}{'room':>8}"]
    for each_k, first in table:
        each_gv, each = first
        if isinstance(each[0], str):
            lines.append(f"{each_k:>6.2f}  none, nearest Gv {each_gv}: "
                         f"{each[0]} and {len(each) - 1} more")
            continue
        lines.append(
            f"{each_k:>6.2f}{each_gv:>6.1f}"
            f"{1e6 * min(p.current for p in each):>9.2f}"
            f"{1e6 * max(p.current for p in each):>9.2f}"
            f"{min(min(p.nm_h, p.nm_l) for p in each):>8.3f}"
            f"{min(p.room for p in each):>8.3f}")
    lines += ["", "chosen stage per corner-temperature (V, uA)",
              f"{'corner':<10}{'VDD-VOH':>8}{'I':>7}{'NM_H':>7}{'NM_L':>7}"
              f"{'NM_H I':>8}{'NM_L I':>8}{'Vsat P':>8}{'Vsat C':>8}"
              f"{'room':>7}"]
    for p in points:
        lines.append(
            f"{p.corner + ' ' + str(p.temp):<10}{p.vdd - p.voh:>8.3f}"
            f"{1e6 * p.current:>7.2f}{p.nm_h:>7.3f}{p.nm_l:>7.3f}"
            f"{p.table_nm_h:>8.3f}{p.table_nm_l:>8.3f}{p.vsat_p:>8.3f}"
            f"{p.vsat_c:>8.3f}{p.room:>7.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zolin.procedure")
    parser.add_argument("--out", type=Path, default=design.TABLE)
    parser.add_argument("--params", type=Path, default=params.TABLE)
    options = parser.parse_args(argv)
    try:
        inputs = read_inputs()
        limits = read_limits()
        parameters = params.load(options.params)
        k, gv, wp, narrowest, points, table, size = run(inputs, parameters,
                                                        limits)
    except (ProcedureError, params.ParamsError, model.ModelError) as error:
        print(f"procedure: {error}", file=sys.stderr)
        return 1
    print(summary(k, gv, wp, narrowest, points, table, size, limits,
                  inputs["procedure"]))
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(render(inputs, k, gv, wp))
    return 0


if __name__ == "__main__":
    sys.exit(main())
