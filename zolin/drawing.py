# ------------------------------------------------------------------------------
# zolin/drawing.py    grid-snapped gdstk drawing helpers
# ------------------------------------------------------------------------------

import math

import gdstk

from zolin import layers, rules

GRID = rules.value("grid")


def snap(value):
    steps = value / GRID
    nearest = round(steps)
    if abs(steps - nearest) > 1e-6:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return nearest * GRID


def contact_count(span, size, space):
    if span < size - 1e-9:
        return 0
    return int(math.floor((span - size) / (size + space) + 1e-9)) + 1


class Drawing:
    """One gdstk cell with rectangles, pins and labels by kit layer name."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, name, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{name} rectangle ({x0}, {y0}, {x1}, {y1}) "
                             "is empty")
        number, datatype = layers.layer(name)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                      datatype=datatype))
        return (x0, y0, x1, y1)

    def pin(self, name, x0, y0, x1, y1):
        self.rect(name, x0, y0, x1, y1)
        number, datatype = layers.pin(name)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)),
                                      (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))

    def label(self, name, net, x, y):
        number, datatype = layers.text(name)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number,
                                  texttype=datatype))

    def square(self, name, x, y, size):
        half = size / 2
        return self.rect(name, x - half, y - half, x + half, y + half)

    def contact_column(self, x, y0, y1):
        """Cont squares centred on x, filling y0..y1; returns their span."""
        size = rules.value("Cnt.a")
        space = rules.value("Cnt.b")
        count = contact_count(y1 - y0, size, space)
        if count == 0:
            raise ValueError(f"Cnt.a: no room for a contact between "
                             f"{y0:.3f} and {y1:.3f} um")
        used = count * size + (count - 1) * space
        start = snap(y0 + math.floor((y1 - y0 - used) / 2 / GRID) * GRID)
        for index in range(count):
            bottom = start + index * (size + space)
            self.rect("Cont", x - size / 2, bottom, x + size / 2,
                      bottom + size)
        return start, start + used

    def contact_row(self, y, x0, x1):
        size = rules.value("Cnt.a")
        space = rules.value("Cnt.b")
        count = contact_count(x1 - x0, size, space)
        if count == 0:
            raise ValueError(f"Cnt.a: no room for a contact between "
                             f"{x0:.3f} and {x1:.3f} um")
        used = count * size + (count - 1) * space
        start = snap(x0 + math.floor((x1 - x0 - used) / 2 / GRID) * GRID)
        for index in range(count):
            left = start + index * (size + space)
            self.rect("Cont", left, y - size / 2, left + size, y + size / 2)
        return start, start + used
