# ------------------------------------------------------------------------------
# zolin/devices.py    folded devices, contacts and the slice frame
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from zolin import rules
from zolin import template as t
from zolin.drawing import GRID, snap

R = rules.value

# Source strip at the end of a row, and a drain strip shared by two gates
END_STRIP = R("Cnt.c") + R("Cnt.a") + R("Cnt.f")
SHARED_STRIP = 2 * R("Cnt.f") + R("Cnt.a")
# A shared strip where the Activ steps down to a narrower last gate: its
# contact keeps Cnt.f from the gate before, and the step keeps Cnt.c from
# the contact and Gat.d from the narrower gate's poly
STEPPED_STRIP = R("Cnt.f") + R("Cnt.a") + R("Cnt.c") + R("Gat.d")

STRAP_WIDTH = 0.20
PAD = t.LINE_PAD

# LEF direction, use and shape carried by each port label
POWER = "INOUT POWER ABUTMENT"
GROUND = "INOUT GROUND ABUTMENT"
INPUT = "INPUT SIGNAL"
OUTPUT = "OUTPUT SIGNAL"


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def contact_count(span, size, space):
    if span < size - 1e-9:
        return 0
    return int(math.floor((span - size) / (size + space) + 1e-9)) + 1


def _fit(low, high):
    """First contact and count of contacts centred in low..high."""
    size = R("Cnt.a")
    count = contact_count(high - low, size, R("Cnt.b"))
    if count == 0:
        raise ValueError(f"Cnt.a: no room for a contact between "
                         f"{low:.3f} and {high:.3f} um")
    used = count * size + (count - 1) * R("Cnt.b")
    start = snap(low + math.floor((high - low - used) / 2 / GRID + 1e-6)
                 * GRID)
    return start, count


def contact_span(low, high):
    """Start and end of the contacts that a row or column fits in low..high."""
    start, count = _fit(low, high)
    return start, start + count * R("Cnt.a") + (count - 1) * R("Cnt.b")


def _contacts(low, high):
    start, count = _fit(low, high)
    pitch = R("Cnt.a") + R("Cnt.b")
    return ([start + index * pitch for index in range(count)],
            contact_span(low, high))


def contact_column(drawing, x, y0, y1):
    """Cont squares centred on x, filling y0..y1; returns their span."""
    size = R("Cnt.a")
    bottoms, span = _contacts(y0, y1)
    for bottom in bottoms:
        drawing.rect("Cont", x - size / 2, bottom, x + size / 2, bottom + size)
    return span


def contact_row(drawing, y, x0, x1):
    size = R("Cnt.a")
    lefts, span = _contacts(x0, x1)
    for left in lefts:
        drawing.rect("Cont", left, y - size / 2, left + size, y + size / 2)
    return span


def strap(drawing, x, low, high, down_to=None, up_to=None, pin=False,
          width=STRAP_WIDTH):
    """Contact column on a strip at x, under a Metal1 strap.

    The contacts fill low..high, and the strap reaches down_to or up_to
    where given. Returns the strap and the span of the contacts."""
    start, end = contact_column(drawing, x, low, high)
    bottom = start - R("M1.c1") if down_to is None else down_to
    top = end + R("M1.c1") if up_to is None else up_to
    draw = drawing.pin if pin else drawing.rect
    box = draw("Metal1", x - width / 2, bottom, x + width / 2, top)
    return box, (start, end)


def line_contact(drawing, x, y):
    """Poly contact, Metal1 pad and Via1 onto the bias line at y."""
    drawing.square("Cont", x, y, R("Cnt.a"))
    drawing.square("Metal1", x, y, PAD)
    drawing.square("Via1", x, y, R("V1.a"))


def poly_bar(drawing, x0, x1, y):
    """GatPoly bar that carries a contact centred on y."""
    half = R("Cnt.a") / 2 + R("Cnt.d")
    return drawing.rect("GatPoly", x0, y - half, x1, y + half)


# ------------------------------------------------------------------------------
# Folded device
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Folded:
    """Diffusion strips and gates of one Activ, left to right.

    last_bottom is the bottom of the last gate and the end strip beyond it,
    which may be narrower than the rest and then sit against the top."""
    strips: tuple
    gates: tuple
    bottom: float
    top: float
    last_bottom: float = None
    stepped: bool = False

    @property
    def left(self):
        return self.strips[0][0]

    @property
    def right(self):
        return self.strips[-1][1]

    def centre(self, index):
        """Centre of the contacts of a strip."""
        x0, x1 = self.strips[index]
        if index == 0:
            return snap(x0 + R("Cnt.c") + R("Cnt.a") / 2)
        if index == len(self.strips) - 1:
            return snap(x1 - R("Cnt.c") - R("Cnt.a") / 2)
        if self.stepped and index == len(self.strips) - 2:
            return snap(x0 + R("Cnt.f") + R("Cnt.a") / 2)
        return snap((x0 + x1) / 2)


def folded(drawing, left, bottom, finger, lengths, last_width=None):
    """Activ with a gate of each length, end strips and shared strips.

    With last_width, the last gate and the end strip beyond it are that
    wide, against the top; the strip before that gate is a stepped one,
    and the Activ steps down Gat.d before the gate."""
    stepped = last_width is not None and last_width < finger - 1e-9
    strips = []
    gates = []
    x = left
    for index, length in enumerate(lengths):
        strip = SHARED_STRIP
        if index == 0:
            strip = END_STRIP
        elif stepped and index == len(lengths) - 1:
            strip = STEPPED_STRIP
        strips.append((snap(x), snap(x + strip)))
        x += strip
        gates.append((snap(x), snap(x + length)))
        x += length
    strips.append((snap(x), snap(x + END_STRIP)))
    top = bottom + finger
    if not stepped:
        drawing.rect("Activ", left, bottom, strips[-1][1], top)
        return Folded(tuple(strips), tuple(gates), snap(bottom), snap(top),
                      snap(bottom))
    step = gates[-1][0] - R("Gat.d")
    drawing.rect("Activ", left, bottom, step, top)
    drawing.rect("Activ", step, top - last_width, strips[-1][1], top)
    return Folded(tuple(strips), tuple(gates), snap(bottom), snap(top),
                  snap(top - last_width), True)


def gate(drawing, device, index, top):
    """GatPoly of one gate from its end cap below Activ up to top."""
    x0, x1 = device.gates[index]
    bottom = (device.last_bottom if index == len(device.gates) - 1
              else device.bottom)
    return drawing.rect("GatPoly", x0, bottom - R("Gat.c"), x1, top)


# ------------------------------------------------------------------------------
# Slice frame
# ------------------------------------------------------------------------------

def frame(drawing, width):
    """Boundary, rails, wells and the VBP and VBC lines of every slice."""
    half = t.RAIL_WIDTH / 2
    drawing.rect("prBoundary", 0, 0, width, t.HEIGHT)
    drawing.pin("Metal1", 0, t.VSS_Y - half, width, t.VSS_Y + half)
    drawing.pin("Metal1", 0, t.VDD_Y - half, width, t.VDD_Y + half)
    drawing.label("Metal1", "VSS", width / 2, t.VSS_Y, GROUND)
    drawing.label("Metal1", "VDD", width / 2, t.VDD_Y, POWER)

    drawing.rect("NWell", 0, t.NWELL_Y, width, t.NWELL_TOP)
    drawing.rect("pSD", 0, t.PSD_Y, width, t.PSD_TOP)

    line = t.BIAS_WIDTH / 2
    for net, y in (("VBP", t.VBP_Y), ("VBC", t.VBC_Y)):
        drawing.pin(t.BIAS_LAYER, 0, y - line, width, y + line)
        drawing.label(t.BIAS_LAYER, net, width / 2, y, POWER)


def vdd_edge():
    """Strap end that overlaps the VDD rail."""
    return t.VDD_Y - t.RAIL_WIDTH / 2 + 0.1


def vss_edge():
    return t.VSS_Y + t.RAIL_WIDTH / 2 - 0.1
