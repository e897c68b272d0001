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
# Chosen design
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


def chosen():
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
    devices = without(chosen(), {"xmsp", "xmsn", "xmsk"})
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
    return without(chosen(), {"xmsp", "xmsn", "xmsk"})


def boost():
    """Chosen with four times the amplifier current; NC carries I."""
    devices = chosen()
    for name, size in (("xmpc", COPY_BOOST), ("xmnc", COPY_DIODE_BOOST),
                       ("xmt", TAIL_BOOST), ("xmp1", MIRROR_BOOST),
                       ("xmp2", MIRROR_BOOST)):
        devices = replace(devices, name, size)
    return devices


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
    variants = {"chosen": chosen, "rppd_tail": rppd_tail,
                "no_start_up": no_start_up, "boost": boost}
    if len(sys.argv) != 2 or sys.argv[1] not in variants:
        sys.exit("usage: netlist.py " + "|".join(variants))
    check()
    variant = sys.argv[1]
    sys.stdout.write(write(variant, variants[variant]()))


if __name__ == "__main__":
    main()
