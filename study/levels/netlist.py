# ------------------------------------------------------------------------------
# study/levels/netlist.py    schematic x1 stage and bias from the CDL
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CDL = Path(__file__).resolve().parent.parent.parent / "cdl"

#            cell            ports
CELLS = (("csl_inv_x1",   ("a", "y", "vdd", "vss", "vbp", "vbc")),
         ("csl_bias_ref", ("vdd", "vss", "vbp", "vbc")))

MOS      = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR = "rppd"
VALUE    = re.compile(r"(w|l|ng)=([0-9]+(\.[0-9]+)?)(u?)")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# CDL to ngspice
# ------------------------------------------------------------------------------

# The kit's devices are subcircuits, so every M line of the CDL becomes an X
# line of the same name, and the CDL's X lines (rppd) are kept.
def device(fields, source):
    name, rest = fields[0].lower(), fields[1:]
    words = [field for field in rest if "=" not in field]
    values = [field for field in rest if "=" in field]
    if name[0] == "m":
        name, count, models = "x" + name, 4, MOS
    else:
        count, models = 3, (RESISTOR,)
    if len(words) != count + 1 or words[-1] not in models:
        raise NetlistError(f"{source}: unreadable device {' '.join(fields)}")
    for value in values:
        if not VALUE.fullmatch(value):
            raise NetlistError(f"{source}: unreadable value {value} of {name}")
    return " ".join([f"{name:<6}"] + [f"{word:<5}" for word in words[:-1]]
                    + [words[-1]] + values)


def translate(text, cell, ports, source):
    lines, opened, closed = [], False, False
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and not opened:
            if fields[1:] != [cell, *ports]:
                raise NetlistError(f"{source}: subcircuit {' '.join(fields[1:])}, "
                                   f"expected {cell} {' '.join(ports)}")
            lines.append(" ".join(fields))
            opened = True
        elif fields[0] == ".ends" and opened and not closed:
            lines.append(".ends")
            closed = True
        elif opened and not closed and fields[0][0] in "mx":
            lines.append(device(fields, source))
        else:
            raise NetlistError(f"{source}: unexpected line {line.strip()}")
    if not closed:
        raise NetlistError(f"{source}: no complete subcircuit {cell}")
    return lines


def write(folder=CDL):
    out = ["* schematic netlist written by study/levels/netlist.py from the CDL"]
    for cell, ports in CELLS:
        path = Path(folder) / f"{cell}.cdl"
        if not path.is_file():
            raise NetlistError(f"{path}: missing")
        out += [""] + translate(path.read_text(), cell, ports, path.name)
    return "\n".join(out) + "\n"


def main():
    try:
        sys.stdout.write(write())
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")


if __name__ == "__main__":
    main()
