# ------------------------------------------------------------------------------
# zolin/lef.py    LEF abstracts written from the generated layout
# ------------------------------------------------------------------------------

import gdstk

from zolin import layers
from zolin import template as t
from zolin.drawing import PORT_PROPERTY

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")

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


def _port(cell, label):
    """Direction, use and abutment that the generator put on a label."""
    value = label.get_gds_property(PORT_PROPERTY)
    words = value.replace("\0", " ").split() if value else []
    if len(words) not in (2, 3) or words[0] not in DIRECTIONS or \
            words[1] not in USES or words[2:] not in ([], ["ABUTMENT"]):
        raise LefError(f"{cell.name}: label {label.text} has no port property "
                       f"of the form 'DIRECTION USE [ABUTMENT]' ({value!r})")
    return words[0], words[1], len(words) == 3


def read_cell(cell):
    """Return size, pins by net and layer, ports and obstruction rects."""
    boundary = [_rect_of(p) for p in cell.polygons
                if (p.layer, p.datatype) == layers.layer("prBoundary")]
    if len(boundary) != 1:
        raise LefError(f"{cell.name}: expected one prBoundary, found "
                       f"{len(boundary)}")
    x0, y0, x1, y1 = boundary[0]
    if (x0, y0) != (0, 0):
        raise LefError(f"{cell.name}: prBoundary does not start at the origin")

    pins = {}
    ports = {}
    obstructions = {}
    for label in cell.labels:
        port = _port(cell, label)
        if ports.setdefault(label.text, port) != port:
            raise LefError(f"{cell.name}: labels of {label.text} disagree on "
                           "its direction or use")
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

    # Cuts go in as obstructions, so that the router keeps its own vias
    # clear of a cell's vias instead of dropping one half over them.
    for cut in layers.CUTS:
        found = [_rect_of(p) for p in cell.polygons
                 if (p.layer, p.datatype) == layers.layer(cut)]
        if found:
            obstructions[cut] = found
    return (x1, y1), pins, ports, obstructions


def macro(cell, symmetry="X Y"):
    (width, height), pins, ports, obstructions = read_cell(cell)
    lines = [f"MACRO {cell.name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_number(width)} BY {_number(height)} ;",
             f"  SYMMETRY {symmetry} ;",
             f"  SITE {t.SITE_NAME} ;"]
    missing = sorted(set(ports) - set(pins))
    if missing:
        raise LefError(f"{cell.name}: no metal pin shape for {missing}")
    for net in sorted(pins, key=lambda n: (ports[n][1] != "SIGNAL", n)):
        direction, use, abutment = ports[net]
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
    if obstructions:
        lines.append("  OBS")
        for name in layers.STACK:
            if name in obstructions:
                lines.append(f"    LAYER {name} ;")
                for rect in sorted(set(obstructions[name])):
                    lines.append("      RECT " + " ".join(
                        _number(v) for v in rect) + " ;")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def cell_lef(cell, symmetry="X Y"):
    return (f"# {cell.name}.lef    written by zolin.lef from the generated "
            "layout\n" + HEADER + "\n" + macro(cell, symmetry)
            + "\nEND LIBRARY\n")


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
