# ------------------------------------------------------------------------------
# zolin/resistors.py    rppd serpentine of straight strips
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from zolin import devices, rules
from zolin.drawing import snap

R = rules.value

WIDTH = 0.50

# Contact head at each end of a strip, from its end to the body
HEAD = R("Cnt.d") + R("Cnt.a") + R("Rppd.c")

# pSD, EXTBlock and SalBlock all reach this far past the strips
MARGIN = max(R("Rppd.b"), R("pSD.n"), R("Rppd.d"), R("Sal.c"))


class ResistorError(ValueError):
    pass


@dataclass(frozen=True)
class Chain:
    """Metal1 ends, (width, length) of each strip, and the drawn extent."""
    first: tuple
    last: tuple
    segments: tuple
    squares: float
    outline: tuple


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def least_pitch(width=WIDTH):
    """Closest strip pitch: heads and Metal1 ends of neighbours apart."""
    return snap(width + max(R("Gat.b"), R("M1.b")))


def squares(strips, length, width=WIDTH):
    return strips * length / width


def strips_for(target, length, width=WIDTH):
    """Fewest strips of body length that give at least target squares."""
    if target <= 0:
        raise ResistorError(f"target of {target} squares is not positive")
    _check_size(length, width)
    return max(1, math.ceil(target * width / length - 1e-9))


def _check_size(length, width):
    if width < R("Rppd.a") - 1e-9:
        raise ResistorError(f"Rppd.a: width {width} um is below "
                            f"{R('Rppd.a')} um")
    if length < R("Rppd.e") - 1e-9:
        raise ResistorError(f"Rppd.e: body length {length} um is below "
                            f"{R('Rppd.e')} um")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _end(drawing, x, bottom, top):
    """Contacts across one head and a Metal1 pad over them."""
    devices.contact_column(drawing, x, bottom + R("Cnt.d"), top - R("Cnt.d"))
    half = R("Cnt.a") / 2 + R("M1.c1")
    return (x - half, bottom, x + half, top)


def chain(drawing, x, y, strips, length, width=WIDTH, pitch=None,
          descending=False):
    """Strips left to right from x, the first with its bottom at y.

    Neighbours are joined at the right end, then the left, and so on, so
    the first terminal is the left head of the lowest strip, or of the
    highest where descending."""
    if isinstance(strips, bool) or not isinstance(strips, int) or strips < 1:
        raise ResistorError(f"strip count {strips!r} is not a whole number "
                            "of at least 1")
    _check_size(length, width)
    pitch = least_pitch(width) if pitch is None else pitch
    if pitch - width < R("Gat.b") - 1e-9:
        raise ResistorError(f"Gat.b: pitch {pitch} um leaves heads closer "
                            f"than {R('Gat.b')} um")
    if pitch - width < R("M1.b") - 1e-9:
        raise ResistorError(f"M1.b: pitch {pitch} um leaves Metal1 ends "
                            f"closer than {R('M1.b')} um")
    # grid check
    for value in (x, y, length, width, pitch):
        snap(value)

    body_left = x + HEAD
    body_right = body_left + length
    right = body_right + HEAD
    contact_left = x + R("Cnt.d") + R("Cnt.a") / 2
    contact_right = right - R("Cnt.d") - R("Cnt.a") / 2
    top = y + (strips - 1) * pitch + width

    # Strips and their heads. PolyRes must end at the SalBlock edge: Magic
    # takes PolyRes outside SalBlock for neither poly nor rppd, so the strip
    # would open there.
    ends = []
    for index in range(strips):
        step = strips - 1 - index if descending else index
        bottom = y + step * pitch
        drawing.rect("GatPoly", x, bottom, body_left, bottom + width)
        drawing.rect("PolyRes", body_left, bottom, body_right, bottom + width)
        drawing.rect("GatPoly", body_right, bottom, right, bottom + width)
        ends.append((_end(drawing, contact_left, bottom, bottom + width),
                     _end(drawing, contact_right, bottom, bottom + width)))

    # Metal1 at alternate ends
    for index in range(strips - 1):
        side = index % 2 == 0
        low, high = ends[index][side], ends[index + 1][side]
        if descending:
            low, high = high, low
        drawing.rect("Metal1", low[0], low[1], low[2], high[3])

    first = drawing.rect("Metal1", *ends[0][0])
    last = drawing.rect("Metal1", *ends[-1][strips % 2 == 1])

    # Implants and blocks over the whole chain. SalBlock stops exactly at the
    # body ends, where Rppd.c holds the contacts at 0.20 um from it.
    drawing.rect("SalBlock", body_left, y - MARGIN, body_right, top + MARGIN)
    outline = drawing.rect("pSD", x - MARGIN, y - MARGIN, right + MARGIN,
                           top + MARGIN)
    drawing.rect("EXTBlock", *outline)
    return Chain(first, last, ((width, length),) * strips,
                 squares(strips, length, width), outline)
