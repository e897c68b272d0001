# ------------------------------------------------------------------------------
# zolin/block.py    netlist and fixed cells of the routed block
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from zolin import template as t

TOP = "zolin_block"
BIAS = "csl_bias_ref"
TAP = "csl_tap"
FILLS = ("csl_fill_8", "csl_fill_4", "csl_fill_2", "csl_fill_1")

# Floorplan in sites and rows
ROWS = 8
INTERVALS = 7
TAP_PITCH = 52
MARGIN_SITES = 10
MARGIN_ROWS = 1

# Decoupling rule of the library: one csl_fill_8 per 24 logic sites
RULE_FILL = "csl_fill_8"
RULE_SITES = 24

# Logic: each chain runs from one input through inverters and buffers
# into level restorers that drive the outputs.
CHAINS = 4
INVERTERS = 8
BUFFERS = 2
OUTPUTS = 2

# Metal4 straps of VDD and VSS, one pair in every tap interval
STRAP_WIDTH = 1.20
STRAP_SPACING = 2.40

ROOT = Path(__file__).resolve().parent.parent

# Decoupling of each cell at the operating point in fF, (VBC, VBP), from the
# extracted tap (study/cascode, tapcap.sp) and the extracted fills
# (study/fill, fillcap.sp), as tabled in doc/template.rst, Sections 4.3 and 4.4
CORNERS = ("tt 27", "tt -40", "ss -40", "ss 125")
DECOUPLING = {
    "csl_tap":    {"tt 27": (69.1, 46.9), "tt -40": (70.1, 48.7),
                   "ss -40": (68.0, 45.9), "ss 125": (65.8, 41.4)},
    "csl_fill_1": {corner: (0.14, 0.15) for corner in CORNERS},
    "csl_fill_2": {corner: (0.26, 0.28) for corner in CORNERS},
    "csl_fill_4": {"tt 27": (0.56, 46.3), "tt -40": (0.56, 48.1),
                   "ss -40": (0.56, 45.3), "ss 125": (0.56, 40.7)},
    "csl_fill_8": {"tt 27": (36.6, 68.0), "tt -40": (37.2, 70.6),
                   "ss -40": (36.1, 66.5), "ss 125": (34.9, 59.7)},
}


class BlockError(ValueError):
    pass


class Instance(NamedTuple):
    name: str
    cell: str
    pins: tuple


class Fixed(NamedTuple):
    name: str
    cell: str
    row: int
    site: int
    orient: str


# ------------------------------------------------------------------------------
# Cell sizes
# ------------------------------------------------------------------------------

def read_sites(lef_folder):
    """{cell: width in sites} from the SIZE line of each cell's LEF."""
    sites = {}
    for path in sorted(Path(lef_folder).glob("csl*.lef")):
        text = path.read_text()
        found = re.findall(r"^\s*MACRO\s+(\S+)\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;",
                           text, re.M | re.S)
        if len(found) != 1:
            raise BlockError(f"{path}: expected one MACRO with a SIZE line")
        name, width, height = found[0]
        try:
            width, height = float(width), float(height)
        except ValueError:
            raise BlockError(f"{path}: SIZE {width} BY {height} is not a number")
        if abs(height - t.HEIGHT) > 1e-6:
            raise BlockError(f"{path}: height {height} is not the slice height {t.HEIGHT}")
        count = round(width / t.SITE_WIDTH)
        if count < 1 or abs(count * t.SITE_WIDTH - width) > 1e-6:
            raise BlockError(f"{path}: width {width} is not a whole number of sites")
        sites[name] = count
    needed = {BIAS, TAP, *FILLS, "csl_inv_x1", "csl_buf_x2", "csl2cmos_x1"}
    if missing := sorted(needed - sites.keys()):
        raise BlockError(f"{lef_folder} has no LEF of {', '.join(missing)}")
    return sites


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logic(chains=CHAINS, inverters=INVERTERS, buffers=BUFFERS, outputs=OUTPUTS):
    if min(chains, inverters, outputs) < 1 or buffers < 0:
        raise BlockError("a chain needs an input, one inverter and one output")
    instances = []
    for chain in range(chains):
        net = f"A[{chain}]"
        for index in range(inverters):
            out = f"inv_{chain}_{index}_y"
            instances.append(Instance(f"inv_{chain}_{index}", "csl_inv_x1", (("A", net), ("Y", out))))
            net = out
        for index in range(buffers):
            out = f"buf_{chain}_{index}_y"
            instances.append(Instance(f"buf_{chain}_{index}", "csl_buf_x2", (("A", net), ("Y", out))))
            net = out
        for index in range(outputs):
            port = f"Y[{chain * outputs + index}]"
            instances.append(Instance(f"cmos_{chain}_{index}", "csl2cmos_x1", (("A", net), ("Y", port))))
    return instances


def rule_fill_count(logic_sites):
    if logic_sites < 0:
        raise BlockError(f"{logic_sites} logic sites")
    return math.ceil(logic_sites / RULE_SITES)


def fills(logic_sites):
    """The rule's csl_fill_8 and one of every other width; the flow fills the rest."""
    count = rule_fill_count(logic_sites)
    named = [Instance(f"fill_rule_{index}", RULE_FILL, ()) for index in range(count)]
    named += [Instance(f"fill_{cell.rsplit('_', 1)[1]}", cell, ()) for cell in FILLS if cell != RULE_FILL]
    return named


# ------------------------------------------------------------------------------
# Fixed cells
# ------------------------------------------------------------------------------

def row_sites(sites, intervals=INTERVALS, pitch=TAP_PITCH):
    return intervals * pitch + sites[TAP]


def tap_columns(width, tap_sites, pitch=TAP_PITCH):
    """Left sites of the tap columns: both row ends and at most one pitch apart."""
    if pitch * t.SITE_WIDTH > t.TAP_INTERVAL + 1e-9:
        raise BlockError(f"a tap pitch of {pitch} sites is over {t.TAP_INTERVAL} um")
    if pitch <= tap_sites or width < 2 * tap_sites:
        raise BlockError(f"a row of {width} sites cannot hold taps {pitch} sites apart")
    columns = list(range(0, width - tap_sites, pitch)) + [width - tap_sites]
    if columns[-1] - columns[-2] < tap_sites:
        raise BlockError(f"the last two tap columns of a {width}-site row overlap")
    return columns


def fixed_cells(sites, rows=ROWS, intervals=INTERVALS, pitch=TAP_PITCH):
    """Tap columns in every row, and csl_bias_ref in row 0 after its first tap.

    The bias slice does not end a row, because its devices lie closer to its
    edges than NW.c, so a tap stays at both ends of row 0 as well. Columns
    that would overlap the bias slice are left out, and its own ties stand in.
    """
    if rows < 2:
        raise BlockError("a block needs at least two rows")
    width = row_sites(sites, intervals, pitch)
    tap = sites[TAP]
    start, end = tap, tap + sites[BIAS]
    if end + tap > width:
        raise BlockError(f"{BIAS} ({sites[BIAS]} sites) and two taps do not fit a {width}-site row")
    columns = tap_columns(width, tap, pitch)
    placed = [Fixed("bias", BIAS, 0, start, "R0")]
    for row in range(rows):
        orient = "R0" if row % 2 == 0 else "MX"
        for number, site in enumerate(columns):
            if row == 0 and site + tap > start and site < end:
                continue
            placed.append(Fixed(f"tap_{row}_{number}", TAP, row, site, orient))
    after = min(site for site in columns if site >= end)
    if after - end > pitch - tap:
        raise BlockError(f"the first tap after {BIAS} is {after - end} sites from it")
    return placed


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def instances(sites):
    cells = logic()
    logic_sites = sum(sites[one.cell] for one in cells)
    supplies = (("VDD", "VDD"), ("VSS", "VSS"), ("VBP", "VBP"), ("VBC", "VBC"))
    fixed = [Instance(one.name, one.cell, ()) for one in fixed_cells(sites)]
    return [Instance(one.name, one.cell, one.pins + supplies) for one in cells + fixed + fills(logic_sites)]


def verilog(sites):
    cells = logic()
    inputs = sum(1 for one in cells for pin, net in one.pins if pin == "A" and net.startswith("A["))
    outputs = sum(1 for one in cells for pin, net in one.pins if pin == "Y" and net.startswith("Y["))
    wires = sorted({net for one in cells for _, net in one.pins if not net[:2] in ("A[", "Y[")})
    lines = [f"// {TOP}.v    routed block netlist, written by python -m zolin.block",
             "",
             f"module {TOP} (VDD, VSS, A, Y);",
             "  inout VDD;",
             "  inout VSS;",
             f"  input [{inputs - 1}:0] A;",
             f"  output [{outputs - 1}:0] Y;",
             "",
             "  // bias lines, driven by csl_bias_ref",
             "  wire VBP;",
             "  wire VBC;",
             ""]
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    for one in instances(sites):
        pins = ", ".join(f".{pin}({net})" for pin, net in one.pins)
        lines.append(f"  {one.cell} {one.name} ({pins});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def floorplan(sites):
    width = row_sites(sites)
    core_x, core_y = MARGIN_SITES * t.SITE_WIDTH, MARGIN_ROWS * t.HEIGHT
    core = (core_x, core_y, core_x + width * t.SITE_WIDTH, core_y + ROWS * t.HEIGHT)
    die = (0, 0, core[2] + core_x, core[3] + core_y)
    free = (TAP_PITCH - sites[TAP]) * t.SITE_WIDTH
    offset = sites[TAP] * t.SITE_WIDTH + (free - 2 * STRAP_WIDTH - STRAP_SPACING) / 2
    lines = [f"# {TOP}_floorplan.tcl    floorplan of the routed block, written by python -m zolin.block",
             "",
             f"set top           {TOP}",
             f"set site          {t.SITE_NAME}",
             f"set die_area      {{{' '.join(number(v) for v in die)}}}",
             f"set core_area     {{{' '.join(number(v) for v in core)}}}",
             f"set rail_width    {number(t.RAIL_WIDTH)}",
             f"set strap_width   {number(STRAP_WIDTH)}",
             f"set strap_spacing {number(STRAP_SPACING)}",
             f"set strap_pitch   {number(TAP_PITCH * t.SITE_WIDTH)}",
             f"set strap_offset  {number(offset)}",
             f"set fill_cells    {{{' '.join(FILLS)}}}",
             "",
             "# name cell x y orientation, lower left in um"]
    lines.append("set fixed {")
    for one in fixed_cells(sites):
        x = core_x + one.site * t.SITE_WIDTH
        y = core_y + one.row * t.HEIGHT
        lines.append(f"  {{{one.name} {one.cell} {number(x)} {number(y)} {one.orient}}}")
    lines += ["}", ""]
    return "\n".join(lines)


def number(value):
    return f"{round(value, 4):g}"


# ------------------------------------------------------------------------------
# Report of the routed block
# ------------------------------------------------------------------------------

# The DEF's own sums must meet OpenROAD's figures within these
UTILISATION_TOLERANCE = 0.01
WIRE_TOLERANCE = 0.02


class Routed(NamedTuple):
    units: int
    die: tuple
    rows: int
    row_sites: int
    masters: dict
    wire_um: float


def read_def(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    rows = re.findall(r"^ROW \S+ \S+ -?\d+ -?\d+ \w+ DO (\d+) BY 1 ", text, re.M)
    components = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    nets = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    if not (units and die and rows and components and nets) or "END DESIGN" not in text:
        raise BlockError(f"{path} is cut off or is not DEF")
    entries = [entry.split() for entry in components[2].split(";") if entry.strip()]
    if len(entries) != int(components[1]) or any(len(entry) < 3 or entry[0] != "-" for entry in entries):
        raise BlockError(f"{path}: COMPONENTS does not hold {components[1]} entries")
    masters = {}
    for entry in entries:
        masters[entry[2]] = masters.get(entry[2], 0) + 1
    if len(set(rows)) != 1:
        raise BlockError(f"{path}: rows of unequal length")
    scale = int(units[1])
    return Routed(scale, tuple(int(v) / scale for v in die.groups()), len(rows), int(rows[0]),
                  masters, wire_length(nets[1]) / scale)


def wire_length(nets):
    """Summed length of the routed segments, in DEF units."""
    total = 0
    for segment in re.split(r"\+ ROUTED|\bNEW\b", nets):
        points = re.findall(r"\( (-?\d+|\*) (-?\d+|\*)(?: -?\d+)? \)", segment.split("RECT")[0])
        last = None
        for x, y in points:
            if last is None:
                if "*" in (x, y):
                    raise BlockError("a routed segment starts at '*'")
                last = (int(x), int(y))
                continue
            point = (last[0] if x == "*" else int(x), last[1] if y == "*" else int(y))
            total += abs(point[0] - last[0]) + abs(point[1] - last[1])
            last = point
    return total


def read_log(paths):
    """Stage times, OpenROAD's last wire length and its utilisation, from the flow's logs."""
    text = ""
    for path in paths:
        try:
            text += Path(path).read_text()
        except OSError as error:
            raise BlockError(f"cannot read {path}: {error.strerror}")
    path = ", ".join(str(path) for path in paths)
    stages = {name: float(seconds) for name, seconds in
              re.findall(r"^block: stage (\w+) took ([\d.]+) s$", text, re.M)}
    wire = re.findall(r"^Total wire length = ([\d.]+) um\.$", text, re.M)
    utilisation = re.findall(r"IFP-0104\] Effective utilization:\s+([\d.]+)$", text, re.M)
    wanted = ("floorplan", "pdn", "place", "route", "write", "gds")
    if missing := [name for name in wanted if name not in stages]:
        raise BlockError(f"{path} has no time for stage {', '.join(missing)}")
    if not wire or not utilisation:
        raise BlockError(f"{path} has no wire length or no utilisation")
    return stages, float(wire[-1]), float(utilisation[-1])


def source_count(cdl):
    """x1 current sources of a cell: PMOS with gate on VBP and drain off VDD."""
    count = 0
    for line in Path(cdl).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Mm" and len(words) >= 6 and "pmos" in words[5]:
            drain, gate = words[1], words[2]
            count += gate == "VBP" and drain != "VDD"
    return count


def decoupling(masters, sources):
    """{corner: (VBC, VBP) in fF per x1 source}, and the corner of the least VBP."""
    count = sum(masters.get(cell, 0) * number for cell, number in sources.items())
    if count == 0:
        raise BlockError("the block has no current source")
    table = {}
    for corner in CORNERS:
        vbc = sum(masters.get(cell, 0) * values[corner][0] for cell, values in DECOUPLING.items())
        vbp = sum(masters.get(cell, 0) * values[corner][1] for cell, values in DECOUPLING.items())
        table[corner] = (vbc / count, vbp / count)
    return table, count


def least(table, line):
    index = {"VBC": 0, "VBP": 1}[line]
    return min(table, key=lambda corner: table[corner][index])


def agree(what, ours, theirs, tolerance):
    if not abs(ours - theirs) <= tolerance:
        raise BlockError(f"{what}: {ours:.3f} from the DEF, {theirs:.3f} from OpenROAD")


def report(def_path, log_paths, sites, cdl_folder=ROOT / "cdl"):
    block = read_def(def_path)
    stages, wire_um, utilisation = read_log(log_paths)
    logic_cells = sorted({one.cell for one in logic()})
    sources = {cell: source_count(Path(cdl_folder) / f"{cell}.cdl") for cell in logic_cells}
    if missing := [cell for cell, count in sources.items() if count == 0]:
        raise BlockError(f"no current source found in the CDL of {', '.join(missing)}")
    table, count = decoupling(block.masters, sources)

    filler = {cell: block.masters.get(cell, 0) for cell in FILLS}
    logic_sites = sum(block.masters.get(cell, 0) * sites[cell] for cell in logic_cells)
    core = block.rows * block.row_sites
    netlist_fill = sum(sites[one.cell] for one in fills(logic_sites))
    before_fill = netlist_fill + sum(number * sites[cell] for cell, number in block.masters.items()
                                     if cell not in FILLS)
    own = before_fill / core
    agree("utilisation", own, utilisation, UTILISATION_TOLERANCE)
    agree("wire length in um", block.wire_um, wire_um, WIRE_TOLERANCE * wire_um)
    if filler[RULE_FILL] < rule_fill_count(logic_sites):
        raise BlockError(f"{filler[RULE_FILL]} {RULE_FILL} for {logic_sites} logic sites break the rule")

    lines = [f"block          {TOP}",
             f"die            {block.die[2] - block.die[0]:g} um x {block.die[3] - block.die[1]:g} um",
             f"rows           {block.rows} of {block.row_sites} sites",
             f"utilisation    {100 * own:.1f} % before fill (OpenROAD {100 * utilisation:.1f} %)",
             f"wire length    {block.wire_um:.0f} um (OpenROAD {wire_um:.0f} um)",
             f"logic sites    {logic_sites}, {count} x1 sources",
             f"{RULE_FILL:<14} {filler[RULE_FILL]}, the rule asks for {rule_fill_count(logic_sites)}",
             "",
             f"{'cell':<14} {'instances':>9}"]
    lines += [f"{cell:<14} {block.masters[cell]:>9}" for cell in sorted(block.masters)]
    lines += ["", f"{'corner':<8} {'VBC fF/source':>14} {'VBP fF/source':>14}"]
    lines += [f"{corner:<8} {table[corner][0]:>14.1f} {table[corner][1]:>14.1f}" for corner in CORNERS]
    lines += ["", f"least VBC at {least(table, 'VBC')}, least VBP at {least(table, 'VBP')}",
              "", f"{'stage':<10} {'seconds':>8}"]
    lines += [f"{name:<10} {seconds:>8.2f}" for name, seconds in stages.items()]
    lines.append(f"{'all':<10} {sum(stages.values()):>8.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zolin.block")
    parser.add_argument("--lef", default=ROOT / "lef", type=Path)
    parser.add_argument("--out", default=ROOT / "flow", type=Path)
    parser.add_argument("--report", nargs="+", metavar="DEF LOG", type=Path,
                        help="the routed DEF and the flow's logs")
    args = parser.parse_args(argv)
    try:
        sites = read_sites(args.lef)
        if args.report:
            if len(args.report) < 2:
                raise BlockError("--report needs the DEF and at least one log")
            print(report(args.report[0], args.report[1:], sites), end="")
            return 0
        views = {f"{TOP}.v": verilog(sites), f"{TOP}_floorplan.tcl": floorplan(sites)}
    except BlockError as error:
        print(f"zolin.block: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in views.items():
        (args.out / name).write_text(text)
        print(f"wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
