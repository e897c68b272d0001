# ------------------------------------------------------------------------------
# zolin/lef.py    LEF abstracts written from the generated layout
# ------------------------------------------------------------------------------

import gdstk

from zolin import layers
from zolin import template as t

# port: (direction, use, abutment shape)
SUPPLY_PORTS = {
    "VDD": ("INOUT", "POWER", True),
    "VSS": ("INOUT", "GROUND", True),
    "VBP": ("INOUT", "POWER", True),
}

SIGNAL_PORTS = {
    "csl_inv_x1": {"A": "INPUT", "Y": "OUTPUT"},
    "csl_tap": {},
}

HEADER = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
"""


class LefError(Exception):
    pass


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rect_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
        raise LefError(f"polygon on layer {polygon.layer} is not a rectangle")
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _inside(point, rect):
    x, y = point
    return rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]


def _groups(rects):
    """Split rectangles into groups that touch or overlap."""
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if _touch(rects[i], rects[j]):
                parent[root(i)] = root(j)
    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(root(index), []).append(rect)
    return list(groups.values())


def read_cell(cell):
    """Return size, pin rectangles by net and layer, and obstruction rects."""
    boundary = [_rect_of(p) for p in cell.polygons
                if (p.layer, p.datatype) == layers.layer("prBoundary")]
    if len(boundary) != 1:
        raise LefError(f"{cell.name}: expected one prBoundary, found "
                       f"{len(boundary)}")
    x0, y0, x1, y1 = boundary[0]
    if (x0, y0) != (0, 0):
        raise LefError(f"{cell.name}: prBoundary does not start at the origin")

    pins = {}
    obstructions = {}
    for metal in layers.METALS:
        drawn = [_rect_of(p) for p in cell.polygons
                 if (p.layer, p.datatype) == layers.layer(metal)]
        pin_rects = [_rect_of(p) for p in cell.polygons
                     if (p.layer, p.datatype) == layers.pin(metal)]
        labels = [(label.text, label.origin) for label in cell.labels
                  if (label.layer, label.texttype) == layers.text(metal)]
        for group in _groups(pin_rects):
            nets = {text for text, origin in labels
                    if any(_inside(origin, rect) for rect in group)}
            if len(nets) != 1:
                raise LefError(f"{cell.name}: a {metal} pin shape carries "
                               f"{len(nets)} labels {sorted(nets)}")
            net = nets.pop()
            pins.setdefault(net, {}).setdefault(metal, []).extend(group)
        for text, origin in labels:
            if not any(_inside(origin, rect) for rect in pin_rects):
                raise LefError(f"{cell.name}: label {text} lies on no {metal} "
                               "pin shape")
        covered = set(pin_rects)
        rest = [rect for rect in drawn if rect not in covered]
        if rest:
            obstructions[metal] = rest
    return (x1, y1), pins, obstructions


def macro(cell):
    (width, height), pins, obstructions = read_cell(cell)
    signals = SIGNAL_PORTS.get(cell.name)
    if signals is None:
        raise LefError(f"{cell.name}: no port directions are known")
    lines = [f"MACRO {cell.name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_number(width)} BY {_number(height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {t.SITE_NAME} ;"]
    for net in sorted(pins, key=lambda n: (n in SUPPLY_PORTS, n)):
        if net in SUPPLY_PORTS:
            direction, use, abutment = SUPPLY_PORTS[net]
        elif net in signals:
            direction, use, abutment = signals[net], "SIGNAL", False
        else:
            raise LefError(f"{cell.name}: pin {net} has no direction")
        lines += [f"  PIN {net}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;"]
        if abutment:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in layers.METALS:
            if metal in pins[net]:
                lines.append(f"      LAYER {metal} ;")
                for rect in sorted(set(pins[net][metal])):
                    lines.append("        RECT " + " ".join(
                        _number(v) for v in rect) + " ;")
        lines += ["    END", f"  END {net}"]
    missing = set(signals) - set(pins)
    if missing:
        raise LefError(f"{cell.name}: no pin shape for {sorted(missing)}")
    if obstructions:
        lines.append("  OBS")
        for metal in layers.METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                for rect in sorted(set(obstructions[metal])):
                    lines.append("      RECT " + " ".join(
                        _number(v) for v in rect) + " ;")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def cell_lef(cell):
    return (f"# {cell.name}.lef    written by zolin.lef from the generated "
            "layout\n" + HEADER + "\n" + macro(cell) + "\nEND LIBRARY\n")


def site_lef():
    return ("# zolin_site.lef    written by zolin.lef from zolin.template\n"
            + HEADER + "\n"
            f"SITE {t.SITE_NAME}\n"
            "  CLASS CORE ;\n"
            "  SYMMETRY Y ;\n"
            f"  SIZE {_number(t.SITE_WIDTH)} BY {_number(t.HEIGHT)} ;\n"
            f"END {t.SITE_NAME}\n\nEND LIBRARY\n")


def read_gds(path, name):
    library = gdstk.read_gds(str(path))
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LefError(f"{path}: no cell {name}")
