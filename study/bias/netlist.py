# ------------------------------------------------------------------------------
# study/bias/netlist.py    schematic csl_bias_ref for the study variants
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CDL = Path(__file__).resolve().parent.parent.parent / "cdl" / "csl_bias_ref.cdl"
PORTS = ("vdd", "vss", "vbp", "vbc")

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ------------------------------------------------------------------------------
# Former design, before the start-up change
# ------------------------------------------------------------------------------
# Widths and lengths in um, widths over all fingers

STRIP_WIDTH  = 0.5
STRIP_LENGTH = 5.0
STRIPS_ABOVE = 7       # V_REF = 18/25 of VDD
STRIPS_BELOW = 18

#              w      l     ng
REPLICA_P   = (8.0,   1.0,  2)
REPLICA_C   = (2.0,   0.13, 2)
REPLICA_L   = (1.0,   0.88, 2)
REPLICA_D   = (0.3,   1.32, 1)
PAIR_RO     = (1.82,  1.0,  4)
PAIR_REF    = (2.0,   1.0,  4)
MIRROR      = (2.0,   1.0,  1)
TAIL        = (2.0,   1.0,  4)
COPY        = (4.0,   1.0,  1)
COPY_DIODE  = (2.0,   1.0,  4)
VBC_SINK    = (4.0,   1.0,  8)
VBC_DIODE   = (0.3,   0.26, 1)
PULL_UP     = (0.3,   8.0,  1)
SENSE       = (1.0,   0.5,  2)
KICK        = (0.5,   2.0,  1)
CAP_VBP     = (4.0,   8.0,  1)
CAP_VBC     = (3.48,  2.0,  1)

# ------------------------------------------------------------------------------
# Resistor tail of rppd_tail
# ------------------------------------------------------------------------------

TAIL_STRIPS       = 12
TAIL_STRIP_LENGTH = 8.0

#                  w     l    ng
TAIL_DIODE_R    = (2.0,  2.0, 1)
TAIL_R          = (2.0,  2.0, 1)
PAIR_R          = (4.0,  2.0, 1)
MIRROR_R        = (8.0,  2.0, 1)

# ------------------------------------------------------------------------------
# Amplifier of boost
# ------------------------------------------------------------------------------

#                   w     l    ng
COPY_BOOST       = (8.0,  1.0, 2)
COPY_DIODE_BOOST = (4.0,  1.0, 8)
TAIL_BOOST       = (8.0,  1.0, 16)
MIRROR_BOOST     = (8.0,  1.0, 1)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def mos(name, drain, gate, source, bulk, model, size):
    width, length, fingers = size
    return (name, (drain, gate, source, bulk), model,
            {"w": width, "l": length, "ng": fingers})


def strip(name, a, b, length):
    return (name, (a, b, "vdd"), "rppd", {"w": STRIP_WIDTH, "l": length})


def chain(prefix, first, nodes, last, length, start=1):
    ends = [first] + list(nodes) + [last]
    return [strip(f"{prefix}{start + index}", ends[index], ends[index + 1],
                  length)
            for index in range(len(ends) - 1)]


def former():
    above = [f"nt{index}" for index in range(1, STRIPS_ABOVE)]
    below = [f"nb{index}" for index in range(1, STRIPS_BELOW)]
    devices = chain("xr", "vdd", above, "vref", STRIP_LENGTH)
    devices += chain("xr", "vref", below, "vss", STRIP_LENGTH,
                     start=STRIPS_ABOVE + 1)
    devices += [
        mos("xmrp", "rx",   "vbp",  "vdd",  "vdd", PMOS, REPLICA_P),
        mos("xmrc", "ro",   "vbc",  "rx",   "vdd", PMOS, REPLICA_C),
        mos("xmrl", "ro",   "vss",  "vss",  "vss", NMOS, REPLICA_L),
        mos("xmrd", "ro",   "ro",   "vss",  "vss", NMOS, REPLICA_D),

        mos("xmn1", "d1",   "ro",   "tail", "vss", NMOS, PAIR_RO),
        mos("xmn2", "vbp",  "vref", "tail", "vss", NMOS, PAIR_REF),
        mos("xmp1", "d1",   "d1",   "vdd",  "vdd", PMOS, MIRROR),
        mos("xmp2", "vbp",  "d1",   "vdd",  "vdd", PMOS, MIRROR),
        mos("xmt",  "tail", "nc",   "vss",  "vss", NMOS, TAIL),

        mos("xmpc", "nc",   "vbp",  "vdd",  "vdd", PMOS, COPY),
        mos("xmnc", "nc",   "nc",   "vss",  "vss", NMOS, COPY_DIODE),
        mos("xmnv", "vbc",  "nc",   "vss",  "vss", NMOS, VBC_SINK),
        mos("xmpv", "vbc",  "vbc",  "vdd",  "vdd", PMOS, VBC_DIODE),

        mos("xmsp", "s",    "vss",  "vdd",  "vdd", PMOS, PULL_UP),
        mos("xmsn", "s",    "nc",   "vss",  "vss", NMOS, SENSE),
        mos("xmsk", "vbp",  "s",    "vss",  "vss", NMOS, KICK),

        mos("xmcp", "vdd",  "vbp",  "vdd",  "vdd", PMOS, CAP_VBP),
        mos("xmcc", "vdd",  "vbc",  "vdd",  "vdd", PMOS, CAP_VBC),
    ]
    return devices


def without(devices, names):
    return [device for device in devices if device[0] not in names]


def replace(devices, name, size):
    out = []
    for device in devices:
        if device[0] == name:
            device = mos(name, *device[1], device[2], size)
        out.append(device)
    return out


def rppd_tail():
    devices = without(former(), {"xmsp", "xmsn", "xmsk"})
    for name, size in (("xmn1", PAIR_R), ("xmn2", PAIR_R), ("xmp1", MIRROR_R),
                       ("xmp2", MIRROR_R)):
        devices = replace(devices, name, size)

    # tail gate moves from NC to the diode on the resistor chain
    devices = [mos("xmt", "tail", "ntail", "vss", "vss", NMOS, TAIL_R)
               if device[0] == "xmt" else device for device in devices]
    nodes = [f"nr{index}" for index in range(1, TAIL_STRIPS)]
    devices += chain("xrt", "vdd", nodes, "ntail", TAIL_STRIP_LENGTH)
    devices.append(mos("xmb", "ntail", "ntail", "vss", "vss", NMOS,
                       TAIL_DIODE_R))
    return devices


def no_start_up():
    return without(former(), {"xmsp", "xmsn", "xmsk"})


def boost():
    """Former with four times the amplifier current; NC carries I."""
    devices = former()
    for name, size in (("xmpc", COPY_BOOST), ("xmnc", COPY_DIODE_BOOST),
                       ("xmt", TAIL_BOOST), ("xmp1", MIRROR_BOOST),
                       ("xmp2", MIRROR_BOOST)):
        devices = replace(devices, name, size)
    return devices


# ------------------------------------------------------------------------------
# Start-up candidates and the chosen design
# ------------------------------------------------------------------------------
# Every candidate takes the tail and the VBC sink from V_REF (MNR into
# MPR, copied by MPC into NC) and drops MSP, MSN and MSK. The trial's pull
# devices use 0.15 um wide devices; the drawn ones are 0.3 um or wider.

#                  w      l     ng
REFERENCE_N   = (0.5,   10.0, 1)
REFERENCE_P   = (2.0,   1.0,  1)
COPY_QR       = (4.0,   1.0,  2)


def reference_core(devices):
    devices = without(devices, {"xmsp", "xmsn", "xmsk", "xmpc"})
    return devices + [
        mos("xmnr", "qr",   "vref", "vss",  "vss", NMOS, REFERENCE_N),
        mos("xmpr", "qr",   "qr",   "vdd",  "vdd", PMOS, REFERENCE_P),
        mos("xmpc", "nc",   "qr",   "vdd",  "vdd", PMOS, COPY_QR),
    ]


def trial_pulls():
    """The trial's three pull devices and their slow inverters (B-min)."""
    return [
        mos("xmds", "dns", "vbp", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmdr", "dns", "nc",  "vss", "vss", NMOS, (0.5, 2.0, 1)),
        mos("xmdp", "dng", "dns", "vdd", "vdd", PMOS, (0.15, 4.0, 1)),
        mos("xmdn", "dng", "dns", "vss", "vss", NMOS, (0.5, 0.13, 1)),
        mos("xmdc", "vdd", "dng", "vdd", "vdd", PMOS, (3.0, 3.0, 1)),
        mos("xmdk", "vbp", "dng", "vss", "vss", NMOS, (0.5, 0.4, 1)),
        mos("xmus", "ups", "vbp", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmur", "ups", "nc",  "vss", "vss", NMOS, (0.71, 1.0, 1)),
        mos("xmup", "upg", "ups", "vdd", "vdd", PMOS, (1.0, 0.13, 1)),
        mos("xmun", "upg", "ups", "vss", "vss", NMOS, (0.15, 8.0, 1)),
        mos("xmuc", "vss", "upg", "vss", "vss", NMOS, (4.0, 4.0, 1)),
        mos("xmuk", "vbp", "upg", "vdd", "vdd", PMOS, (2.5, 0.5, 1)),
        mos("xmvs", "vcs", "vbc", "vdd", "vdd", PMOS, (0.15, 0.26, 1)),
        mos("xmvr", "vcs", "nc",  "vss", "vss", NMOS, (0.5, 1.5, 1)),
        mos("xmvp", "vcg", "vcs", "vdd", "vdd", PMOS, (0.5, 0.13, 1)),
        mos("xmvn", "vcg", "vcs", "vss", "vss", NMOS, (0.15, 1.0, 1)),
        mos("xmvk", "vbc", "vcg", "vss", "vss", NMOS, (0.5, 0.5, 1)),
    ]


def doubled_tail(devices):
    for name, size in (("xmn1", (3.64, 1.0, 8)), ("xmn2", (4.0, 1.0, 8)),
                       ("xmp1", (4.0, 1.0, 2)), ("xmp2", (4.0, 1.0, 2)),
                       ("xmt", (4.0, 1.0, 8)), ("xmcp", (8.0, 8.0, 2))):
        devices = replace(devices, name, size)
    return devices


def vbc_generator(devices, times):
    devices = replace(devices, "xmnv", (4.0 * times, 1.0, 8 * times))
    return replace(devices, "xmpv", (0.3 * times, 0.26, times))


def b_min():
    return reference_core(former()) + trial_pulls()


def b_robust():
    return doubled_tail(b_min())


def b_robust_vbc2():
    return vbc_generator(b_robust(), 2)


def reviewed():
    """B-robust with the VBC sink at 3I and drawable pull devices; the
    slow inverters are current-starved by a limiter on QR or NC. The
    design review found its VBP pull-up on in operation (row F1)."""
    devices = without(vbc_generator(b_robust(), 3),
                      {name for name, *_ in trial_pulls()})
    return devices + [
        mos("xmds", "dns", "vbp", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmdr", "dns", "nc",  "vss", "vss", NMOS, (0.5, 2.0, 1)),
        mos("xmdl", "dnl", "qr",  "vdd", "vdd", PMOS, (0.3, 1.0, 1)),
        mos("xmdp", "dng", "dns", "dnl", "vdd", PMOS, (0.3, 0.5, 1)),
        mos("xmdn", "dng", "dns", "vss", "vss", NMOS, (0.5, 0.5, 1)),
        mos("xmdc", "vdd", "dng", "vdd", "vdd", PMOS, (3.0, 3.0, 1)),
        mos("xmdk", "vbp", "dng", "vss", "vss", NMOS, (1.5, 0.5, 3)),
        mos("xmus", "ups", "vbp", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmur", "ups", "nc",  "vss", "vss", NMOS, (0.5, 0.7, 1)),
        mos("xmup", "upg", "ups", "vdd", "vdd", PMOS, (1.0, 0.5, 1)),
        mos("xmun", "upg", "ups", "upl", "vss", NMOS, (0.5, 0.5, 1)),
        mos("xmul", "upl", "nc",  "vss", "vss", NMOS, (0.5, 4.0, 1)),
        mos("xmuc", "vss", "upg", "vss", "vss", NMOS, (2.0, 4.0, 4)),
        mos("xmuk", "vbp", "upg", "vdd", "vdd", PMOS, (2.5, 0.5, 1)),
        mos("xmvs", "vcs", "vbc", "vdd", "vdd", PMOS, (0.3, 0.52, 1)),
        mos("xmvr", "vcs", "nc",  "vss", "vss", NMOS, (0.5, 1.5, 1)),
        mos("xmvp", "vcg", "vcs", "vdd", "vdd", PMOS, (0.5, 0.5, 1)),
        mos("xmvn", "vcg", "vcs", "vss", "vss", NMOS, (0.3, 2.0, 1)),
        mos("xmvk", "vbc", "vcg", "vss", "vss", NMOS, (0.5, 0.5, 1)),
    ]


def reviewed_robust_trips():
    """Reviewed with its sense devices sized for trips at about 1.5 I and
    0.5 I, which mismatch no longer brings near I."""
    devices = replace(reviewed(), "xmur", (1.0, 1.05, 2))
    return replace(devices, "xmdr", (0.5, 2.8, 1))


def chosen():
    """Reviewed with comparators of RO against the divider taps 17/25 and
    19/25 VDD in place of its current sense, and a coarse current sense of
    about 2 I beside the pull-up's comparator, which acts while RO cannot
    (VBC still coupled high after a fast ramp). A third MCP finger keeps
    the loop's margin with the comparators' load on RO."""
    devices = without(reviewed(), {"xmds", "xmdr", "xmdp", "xmdn", "xmus",
                                   "xmur", "xmup", "xmun"})
    devices = replace(devices, "xmcp", (12.0, 8.0, 3))
    return devices + [
        mos("xmda", "dns", "ro",  "dnt", "vss", NMOS, (1.0, 1.0, 2)),
        mos("xmdb", "dnm", "nb1", "dnt", "vss", NMOS, (1.0, 1.5, 2)),
        mos("xmdt", "dnt", "nc",  "vss", "vss", NMOS, (0.5, 1.0, 1)),
        mos("xmdm", "dnm", "dnm", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmdo", "dns", "dnm", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmdi", "dny", "dns", "vdd", "vdd", PMOS, (1.0, 0.5, 1)),
        mos("xmdj", "dny", "dns", "vss", "vss", NMOS, (0.3, 2.0, 1)),
        mos("xmdp", "dng", "dny", "dnl", "vdd", PMOS, (0.3, 0.5, 1)),
        mos("xmdn", "dng", "dny", "vss", "vss", NMOS, (0.5, 0.5, 1)),
        mos("xmua", "upm", "ro",  "upt", "vss", NMOS, (1.0, 1.5, 2)),
        mos("xmub", "ups", "nt6", "upt", "vss", NMOS, (1.0, 1.0, 2)),
        mos("xmut", "upt", "nc",  "vss", "vss", NMOS, (0.5, 1.0, 1)),
        mos("xmum", "upm", "upm", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmuo", "ups", "upm", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmus", "upc", "vbp", "vdd", "vdd", PMOS, (1.0, 1.0, 1)),
        mos("xmur", "upc", "nc",  "vss", "vss", NMOS, (1.0, 0.84, 2)),
        mos("xmup", "upq", "ups", "vdd", "vdd", PMOS, (1.0, 0.5, 1)),
        mos("xmuq", "upg", "upc", "upq", "vdd", PMOS, (1.0, 0.5, 1)),
        mos("xmun", "upg", "ups", "upl", "vss", NMOS, (0.5, 0.5, 1)),
        mos("xmug", "upg", "upc", "upl", "vss", NMOS, (0.5, 0.5, 1)),
    ]


def chosen_vbc2():
    return vbc_generator(chosen(), 2)


def chosen_single_tail():
    devices = chosen()
    for name, size in (("xmn1", PAIR_RO), ("xmn2", PAIR_REF),
                       ("xmp1", MIRROR), ("xmp2", MIRROR), ("xmt", TAIL),
                       ("xmcp", CAP_VBP)):
        devices = replace(devices, name, size)
    return devices


def weak_inverters():
    """Reviewed with the trial's slow inverters, their 0.15 um devices
    drawn 0.3 um wide at the same W/L, and no limiters."""
    devices = without(reviewed(), {"xmdl", "xmdp", "xmun", "xmul", "xmuc",
                                 "xmdn", "xmup", "xmvp"})
    return devices + [
        mos("xmdp", "dng", "dns", "vdd", "vdd", PMOS, (0.3, 8.0, 1)),
        mos("xmdn", "dng", "dns", "vss", "vss", NMOS, (0.5, 0.13, 1)),
        mos("xmup", "upg", "ups", "vdd", "vdd", PMOS, (1.0, 0.13, 1)),
        mos("xmun", "upg", "ups", "vss", "vss", NMOS, (0.3, 16.0, 1)),
        mos("xmuc", "vss", "upg", "vss", "vss", NMOS, (4.0, 4.0, 8)),
        mos("xmvp", "vcg", "vcs", "vdd", "vdd", PMOS, (0.5, 0.13, 1)),
    ]


def reviewed_small_cap():
    devices = replace(reviewed(), "xmuc", (1.0, 4.0, 2))
    return replace(devices, "xmul", (0.5, 8.0, 1))


def reviewed_large_cap():
    devices = replace(reviewed(), "xmuc", (4.0, 4.0, 8))
    return replace(devices, "xmul", (0.5, 2.0, 1))


VARIANTS = {"chosen": chosen, "former": former, "rppd_tail": rppd_tail,
            "no_start_up": no_start_up, "boost": boost, "b_min": b_min,
            "b_robust": b_robust, "b_robust_vbc2": b_robust_vbc2,
            "chosen_vbc2": chosen_vbc2,
            "chosen_single_tail": chosen_single_tail,
            "reviewed": reviewed, "weak_inverters": weak_inverters,
            "reviewed_small_cap": reviewed_small_cap,
            "reviewed_large_cap": reviewed_large_cap,
            "reviewed_robust_trips": reviewed_robust_trips}


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:g}"


def write(variant, devices):
    lines = [f"* csl_bias_ref, variant {variant}, from study/bias/netlist.py",
             ".subckt csl_bias_ref " + " ".join(PORTS)]
    for name, nodes, model, values in devices:
        fields = [f"{name:<6}"] + [f"{node:<5}" for node in nodes] + [model]
        for key, value in values.items():
            fields.append(f"{key}={number(value)}" + ("" if key == "ng" else "u"))
        lines.append(" ".join(fields))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Check against the CDL
# ------------------------------------------------------------------------------

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6}


def parse(text):
    """Ports and devices of the one subcircuit in a netlist."""
    ports, devices = None, {}
    for line in text.splitlines():
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            ports = tuple(fields[2:])
            continue
        if fields[0][0] not in "mx":
            continue
        name = fields[0] if fields[0][0] == "x" else "x" + fields[0]
        words = [field for field in fields[1:] if "=" not in field]
        values = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                match = re.fullmatch(r"([-+.\deE]+)([unp]?)", value)
                if not match:
                    sys.exit(f"netlist.py: unreadable value {field} in {line}")
                values[key] = round(float(match[1]) * SCALE[match[2]], 6)
        devices[name] = (tuple(words[:-1]), words[-1], values)
    return ports, devices


def check():
    """Stop unless the chosen netlist lists the devices of the CDL."""
    cdl_ports, cdl = parse(CDL.read_text())
    ports, ours = parse(write("chosen", chosen()))
    problems = []
    if cdl_ports != ports:
        problems.append(f"ports {' '.join(ports)} against "
                        f"{' '.join(cdl_ports)}")
    for name in sorted(set(cdl) | set(ours)):
        if cdl.get(name) != ours.get(name):
            problems.append(f"{name}: {ours.get(name)} against {cdl.get(name)}")
    if problems:
        sys.exit("netlist.py: chosen differs from " + str(CDL) + "\n  "
                 + "\n  ".join(problems))
    print(f"netlist.py: chosen matches {CDL.name}, {len(cdl)} devices",
          file=sys.stderr)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2 or sys.argv[1] not in VARIANTS:
        sys.exit("usage: netlist.py " + "|".join(VARIANTS))
    check()
    variant = sys.argv[1]
    sys.stdout.write(write(variant, VARIANTS[variant]()))


if __name__ == "__main__":
    main()
