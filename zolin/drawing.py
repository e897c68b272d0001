# ------------------------------------------------------------------------------
# zolin/drawing.py    grid-snapped gdstk drawing helpers
# ------------------------------------------------------------------------------

import math

import gdstk

from zolin import layers, rules

GRID = rules.value("grid")

# GDS property on a port label that carries its LEF direction, use and shape
PORT_PROPERTY = 1


def snap(value):
    steps = value / GRID
    nearest = round(steps)
    if abs(steps - nearest) > 1e-6:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return nearest * GRID


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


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
        box = self.rect(name, x0, y0, x1, y1)
        number, datatype = layers.pin(name)
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=number,
                                      datatype=datatype))
        return box

    def label(self, name, net, x, y, port):
        """Port label; port is its LEF 'DIRECTION USE [ABUTMENT]'."""
        number, datatype = layers.text(name)
        label = gdstk.Label(net, (snap(x), snap(y)), layer=number,
                            texttype=datatype)
        label.set_gds_property(PORT_PROPERTY, port)
        self.cell.add(label)

    def square(self, name, x, y, size):
        half = size / 2
        return self.rect(name, x - half, y - half, x + half, y + half)
