# ------------------------------------------------------------------------------
# zolin/model.py    static levels, delays and spikes of the CSL inverter
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

QUANTITIES = ("vol", "vil", "vih", "vth", "nm_h", "nm_l", "swing")


class ModelError(ValueError):
    pass


def _check(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) \
                or not math.isfinite(value):
            raise ModelError(f"{name} = {value!r} is not a finite number")


def _gain_above_one(gv, what):
    _check(gv=gv)
    if gv <= 1:
        raise ModelError(f"{what} needs Gv above 1, not {gv}")


def _positive(**values):
    _check(**values)
    for name, value in values.items():
        if value <= 0:
            raise ModelError(f"{name} = {value} is not positive")


# ------------------------------------------------------------------------------
# Table I
# ------------------------------------------------------------------------------

def overdrive(n, current, beta_d):
    """V_OH - V_t = sqrt(2 n I / beta_D) = sqrt(2 n I Gv / beta_L)."""
    _positive(n=n, current=current, beta_d=beta_d)
    return math.sqrt(2 * n * current / beta_d)


def vol(overdrive, n, gv):
    _gain_above_one(gv, "V_OL")
    _positive(overdrive=overdrive, n=n)
    return overdrive / n * (1 - math.sqrt(1 - 1 / gv))


def vih(vt, overdrive, n, gv):
    _positive(overdrive=overdrive, n=n, gv=gv)
    _check(vt=vt)
    return overdrive * math.sqrt((1 + n) ** 2 / (2 * n + 1)) \
        * math.sqrt(1 / gv) + vt


def vil(vt, overdrive, n, gv):
    _positive(overdrive=overdrive, n=n, gv=gv)
    _check(vt=vt)
    return overdrive * math.sqrt(1 / (gv * n ** 2 + 1)) * math.sqrt(1 / gv) \
        + vt


def vth(vt, overdrive, gv):
    _positive(overdrive=overdrive, gv=gv)
    _check(vt=vt)
    return vt + overdrive / math.sqrt(1 + gv)


def table_one(vt, n, gv, voh):
    """Every entry of Table I with V_OH given, so V_OH - V_t = voh - vt."""
    _check(vt=vt, voh=voh)
    drive = voh - vt
    if drive <= 0:
        raise ModelError(f"V_OH {voh} V is not above V_t {vt} V")
    low = vol(drive, n, gv)
    levels = {"voh": voh, "vol": low, "vih": vih(vt, drive, n, gv),
              "vil": vil(vt, drive, n, gv), "vth": vth(vt, drive, gv)}
    levels["nm_h"] = voh - levels["vih"]
    levels["nm_l"] = levels["vil"] - low
    levels["swing"] = voh - low
    return levels


# ------------------------------------------------------------------------------
# Equations (1) to (8)
# ------------------------------------------------------------------------------

def tau_f(load, n, beta_d, current, gv):
    """Falling output from V_OH to V_TH, M_L saturated; (1), (3) and (4)."""
    _gain_above_one(gv, "tau_F")
    _positive(load=load)
    a = -2 * n * load / (beta_d * overdrive(n, current, beta_d)
                         * math.sqrt(gv - 1))
    b = (math.atan(1 / (math.sqrt(1 + gv) * math.sqrt(gv - 1)))
         - math.atan(1 / math.sqrt(gv - 1)))
    return a * b


def tau_r(load, n, beta_d, current, gv, vt, low):
    """Rising output from V_OL to V_TH; (2), (5) and (6) integrated.

    As printed, (6) takes the logarithm of (1 - r) / (1 + r), which is below
    one; integrating C dV / (I - beta_D (V - V_t)^2 / 2n) from V_t to V_TH
    gives the inverse ratio, used here."""
    _positive(load=load, gv=gv)
    _check(vt=vt, low=low)
    drive = overdrive(n, current, beta_d)
    c = load / current * (vt - low)
    r = 1 / math.sqrt(1 + gv)
    d = n * load / (beta_d * drive) * math.log((1 + r) / (1 - r))
    return c + d


def c_cs(junction, c_area, c_perimeter):
    """Drain junction on Y from the drawn area (um2) and perimeter (um);
    c_area in fF/um2 and c_perimeter in fF/um; returns F."""
    _positive(c_area=c_area, c_perimeter=c_perimeter)
    return 1e-15 * (c_area * junction.area_um2
                    + c_perimeter * junction.perimeter_um)


def spike_rise(c_cs, c_eq, gv):
    """|I'_MAX / I|, rising input step; (7)."""
    _positive(c_cs=c_cs)
    _check(c_eq=c_eq, gv=gv)
    if c_eq < 0:
        raise ModelError(f"c_eq = {c_eq} is negative")
    _gain_above_one(gv, "I'_MAX")
    return c_cs / (c_eq + c_cs) * (gv - 1)


def spike_fall(c_cs, c_eq):
    """|I''_MAX / I|, falling input step; (8)."""
    _positive(c_cs=c_cs)
    _check(c_eq=c_eq)
    if c_eq < 0:
        raise ModelError(f"c_eq = {c_eq} is negative")
    return c_cs / (c_eq + c_cs)


# ------------------------------------------------------------------------------
# Transfer curve solved numerically
# ------------------------------------------------------------------------------
# Drops the closed forms: each device has its own V_t, n and beta, and the
# unity-gain points are found on the curve itself.

@dataclass(frozen=True)
class Nmos:
    vt: float
    n: float
    beta: float            # A/V^2, the whole device

    def current(self, gate, drain):
        drive = gate - self.vt
        if drive <= 0 or drain <= 0:
            return 0.0
        if drain >= drive / self.n:
            return self.beta * drive ** 2 / (2 * self.n)
        return self.beta * (drive * drain - self.n * drain ** 2 / 2)


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@dataclass(frozen=True)
class EkvNmos:
    """The same V_t, n and beta with EKV's interpolation into weak inversion."""
    vt: float
    n: float
    beta: float
    temp: float          # C

    def current(self, gate, drain):
        thermal = BOLTZMANN * (self.temp + 273.15) / CHARGE
        pinch = (gate - self.vt) / self.n

        def branch(x):
            return x * x if x > 40 else math.log1p(math.exp(x)) ** 2
        return 2 * self.n * self.beta * thermal ** 2 * (
            branch(pinch / (2 * thermal))
            - branch((pinch - drain) / (2 * thermal)))


def output(vin, logic, diode, current, triode=None):
    """Output of the stage for input vin; the source carries current."""
    def sink(vout):
        device = logic
        if triode is not None and vout < (vin - logic.vt) / logic.n:
            device = triode
        return device.current(vin, vout) + diode.current(vout, vout)

    high = diode.vt + math.sqrt(2 * diode.n * current / diode.beta)
    low = 0.0
    for _ in range(80):
        middle = (low + high) / 2
        if sink(middle) > current:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def solved_levels(logic, diode, current, voh, vin_high=None, triode=None,
                  points=1200):
    """Levels of the numerically solved stage; V_OH is the loop's."""
    _positive(current=current)
    _check(voh=voh)
    vin_high = voh if vin_high is None else vin_high
    top = max(voh, vin_high) + 0.2
    grid = [top * k / points for k in range(points + 1)]
    curve = [output(v, logic, diode, current, triode) for v in grid]
    gains = [(curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k])
             for k in range(points)]
    middles = [(grid[k] + grid[k + 1]) / 2 for k in range(points)]

    crossings = [k for k in range(points - 1)
                 if (gains[k] + 1) * (gains[k + 1] + 1) < 0]
    if len(crossings) < 2:
        raise ModelError("the solved curve has no two unity-gain points")

    def at(k, values):
        span = values[k + 1] - values[k]
        share = 0 if span == 0 else (-1 - values[k]) / span
        return middles[k] + share * (middles[k + 1] - middles[k])

    low_in = at(crossings[0], gains)
    high_in = at(crossings[-1], gains)
    threshold = None
    for k in range(points):
        if (curve[k] - grid[k]) * (curve[k + 1] - grid[k + 1]) <= 0:
            a = curve[k] - grid[k]
            b = curve[k + 1] - grid[k + 1]
            threshold = grid[k] + (grid[k + 1] - grid[k]) * a / (a - b)
            break
    if threshold is None:
        raise ModelError("the solved curve never crosses V_out = V_in")
    low = output(vin_high, logic, diode, current, triode)
    return {"voh": voh, "vol": low, "vil": low_in, "vih": high_in,
            "vth": threshold, "nm_h": voh - high_in, "nm_l": low_in - low,
            "swing": voh - low,
            "voh_solved": output(0.0, logic, diode, current, triode)}


# ------------------------------------------------------------------------------
# Model against the levels bench
# ------------------------------------------------------------------------------

# Written in doc/model.rst, Section 4, before the first comparison
TOLERANCE = {"vol": 0.010, "vil": 0.025, "vih": 0.025, "vth": 0.025,
             "nm_h": 0.025, "nm_l": 0.025, "swing": 0.020}
POINTS = [(corner, temp) for corner in ("tt", "ss") for temp in (-40, 27, 125)]
BENCH_ROWS = {"vol": "x1_vol", "vil": "x1_vil", "vih": "x1_vih",
              "vth": "x1_vth",
              "nm_h": "nm_h", "nm_l": "nm_l", "swing": "swing",
              "voh": "bias_voh", "current": "bias_current"}
VARIANTS = ("table", "one_vt", "own", "triode", "ekv")


def read_rows(path, wanted, found, agree=None):
    """Add the figures of wanted rows in a values.csv of signoff to found,
    by (row, corner, temp). A row given twice fails, or with agree, one
    whose two values differ by more than agree."""
    import csv
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ModelError(f"{path}: not a values.csv of signoff")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 5:
            raise ModelError(f"{path}:{number}: {len(row)} fields")
        name, where, value = row[:3]
        if name not in wanted:
            continue
        fields = where.split()
        if len(fields) != 2 or not fields[1].startswith("temp="):
            raise ModelError(f"{path}:{number}: unparsed place '{where}'")
        try:
            key = (name, fields[0], int(fields[1][5:]))
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed row") from None
        if not math.isfinite(number_value):
            raise ModelError(f"{path}:{number}: {value} is not finite")
        if key in found and (agree is None
                             or abs(found[key] - number_value) > agree):
            raise ModelError(f"{path}:{number}: {name} at {where} given as "
                             f"{found[key]} and {number_value}")
        found[key] = number_value


def read_values(path):
    """Nominal figures of the x1 stage by (corner, temp); the levels bench
    prints V_TH twice, from its measure and its echo."""
    found = {}
    read_rows(path, set(BENCH_ROWS.values()), found, agree=1e-4)
    table = {}
    for corner, temp in POINTS:
        point = {}
        for quantity, name in BENCH_ROWS.items():
            if (name, corner, temp) not in found:
                raise ModelError(f"{path}: no {name} at {corner} "
                                 f"temp={temp}")
            point[quantity] = found[(name, corner, temp)]
        point["current"] *= 1e-6
        table[(corner, temp)] = point
    return table


def stage_devices(values, size, triode=False, temp=None):
    """M_L and M_D of the x1 stage from the fitted parameters; with temp,
    EKV's interpolation in place of the square law."""
    logic, diode = values["ML"], values["MD"]
    squares_l = size.l_fingers * size.wl / size.ll
    squares_d = size.wd / size.ld
    if temp is not None:
        return (EkvNmos(logic["vt"], logic["n"],
                        1e-6 * logic["kp_ua"] * squares_l, temp),
                EkvNmos(diode["vt"], diode["n"],
                        1e-6 * diode["kp_ua"] * squares_d, temp), None)
    ml = Nmos(logic["vt"], logic["n"], 1e-6 * logic["kp_ua"] * squares_l)
    md = Nmos(diode["vt"], diode["n"], 1e-6 * diode["kp_ua"] * squares_d)
    if not triode:
        return ml, md, None
    mt = Nmos(logic["vt"], logic["n"],
              1e-6 * logic["kp_triode_ua"] * squares_l)
    return ml, md, mt


def predict(variant, values, size, bench, temp):
    """The seven quantities of one variant at one corner-temperature."""
    diode = values["MD"]
    voh = bench["voh"]
    if variant == "table":
        return table_one(diode["vt"], diode["n"], size.gv, voh)
    if variant == "one_vt":
        beta = 1e-4
        md = Nmos(diode["vt"], diode["n"], beta)
        ml = Nmos(diode["vt"], diode["n"], beta * size.gv)
        current = beta * (voh - diode["vt"]) ** 2 / (2 * diode["n"])
        return solved_levels(ml, md, current, voh)
    if variant == "ekv":
        ml, md, _ = stage_devices(values, size, temp=temp)
        return solved_levels(ml, md, bench["current"], voh)
    ml, md, mt = stage_devices(values, size, triode=variant == "triode")
    return solved_levels(ml, md, bench["current"], voh, triode=mt)


def compare(bench_table, parameters, size):
    """Errors (model less bench) by variant, point and quantity."""
    errors = {}
    for corner, temp in POINTS:
        bench = bench_table[(corner, temp)]
        voh = bench["voh"]
        values = {name: parameters[(corner, temp, name)]
                  for name in ("ML", "MD")}
        for variant in VARIANTS:
            model = predict(variant, values, size, bench, temp)
            for quantity in QUANTITIES:
                errors[(variant, corner, temp, quantity)] = \
                    (model[quantity], model[quantity] - bench[quantity])
            if "voh_solved" in model:
                errors[(variant, corner, temp, "voh_solved")] = \
                    (model["voh_solved"], model["voh_solved"] - voh)
    return errors


def worst(errors, variant, quantity):
    """The point of largest error magnitude; the first such on a tie."""
    best = None
    for corner, temp in POINTS:
        _, error = errors[(variant, corner, temp, quantity)]
        if best is None or abs(error) > abs(best[2]):
            best = (corner, temp, error)
    return best


def misses(errors, variant="table"):
    return [quantity for quantity in QUANTITIES
            if abs(worst(errors, variant, quantity)[2])
            > TOLERANCE[quantity]]


def report(bench_table, errors):
    lines = ["Table I against the levels bench, V_OH and I from the bias "
             "bench (mV; model less bench)", ""]
    header = f"{'quantity':<9}{'tol':>5}" + "".join(
        f"{corner + ' ' + str(temp):>11}" for corner, temp in POINTS)
    for variant, title in (("table", "Table I, one V_t (M_D's)"),
                           ("one_vt", "solved, one V_t, beta_L = Gv beta_D"),
                           ("own", "solved, each device's own V_t, n, beta"),
                           ("triode", "as own, M_L's triode beta below "
                                      "saturation"),
                           ("ekv", "as own, EKV's interpolation into weak "
                                   "inversion")):
        lines += [f"{title}", header]
        for quantity in QUANTITIES:
            cells = "".join(
                f"{1e3 * errors[(variant, c, t, quantity)][1]:>+11.1f}"
                for c, t in POINTS)
            flag = "  miss" if abs(worst(errors, variant, quantity)[2]) \
                > TOLERANCE[quantity] else ""
            lines.append(f"{quantity:<9}{1e3 * TOLERANCE[quantity]:>5.0f}"
                         f"{cells}{flag}")
        lines.append("")
    lines.append("bench figures (V)")
    lines.append(f"{'quantity':<14}" + "".join(
        f"{c + ' ' + str(t):>11}" for c, t in POINTS))
    for quantity in ("voh", "current") + QUANTITIES:
        scale = 1e6 if quantity == "current" else 1
        lines.append(f"{quantity:<14}" + "".join(
            f"{scale * bench_table[(c, t)][quantity]:>11.4f}"
            for c, t in POINTS))
    lines += ["", "check of the fits: V_OH of the fitted M_D at the bench's I "
              "(mV, model less bench)",
              f"{'own':<14}" + "".join(
                  f"{1e3 * errors[('own', c, t, 'voh_solved')][1]:>+11.1f}"
                  for c, t in POINTS)]
    found = misses(errors)
    lines += ["", "misses of Table I: " + (", ".join(
        f"{q} (worst {1e3 * worst(errors, 'table', q)[2]:+.1f} mV at "
        f"{worst(errors, 'table', q)[0]} {worst(errors, 'table', q)[1]} C)"
        for q in found) if found else "none")]
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import sys
    from zolin import params
    from zolin.stages import StageSize
    parser = argparse.ArgumentParser(prog="python -m zolin.model")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--params", default=str(params.TABLE))
    options = parser.parse_args(argv)
    try:
        bench_table = read_values(options.values)
        parameters = params.load(options.params)
        errors = compare(bench_table, parameters, StageSize())
    except (ModelError, params.ParamsError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(report(bench_table, errors))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
