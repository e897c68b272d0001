# ------------------------------------------------------------------------------
# zolin/fill.py    fill slices with bias-line decoupling
# ------------------------------------------------------------------------------

import math
from typing import NamedTuple

from zolin import devices, rules, taps
from zolin import template as t
from zolin.devices import END_STRIP, SHARED_STRIP
from zolin.drawing import GRID, Drawing

R = rules.value

# The capacitors keep NW.c from both cell edges, as csl_tap does. That is
# more than the Act.b / 2 that the logic slices keep, so a fill may stand
# beside any slice, flipped either way, and still meet Act.b.
EDGE = R("NW.c")

# Every gate is as wide as the VBC capacitor, whose contact on the VBC line
# keeps Cnt.e from its Activ
WIDTH = round(taps.VBC_CAP_TOP - t.PMOS_BOTTOM, 6)

# One capacitor needs two end strips and the shortest gate, 1.17 um, between
# the edges, and two on one Activ need 2.04 um. Fills of 1 to 3 sites are
# therefore drawn without a capacitor (rails, wells and lines only), 4 and 5
# sites hold the VBC capacitor alone, and 6 sites or more hold both.


class FillError(ValueError):
    pass


class Gate(NamedTuple):
    width: float
    length: float


class Plan(NamedTuple):
    sites: int
    vbc: Gate | None
    vbp: Gate | None


def _even_grid(length, up=False):
    """Length on a whole number of 2 grid steps, so its gate centre is on grid."""
    step = 2 * GRID
    steps = length / step
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return round(steps * step, 6)


def _site_count(sites):
    if isinstance(sites, bool):
        raise FillError(f"csl_fill width {sites!r} is not a number of sites")
    try:
        count = int(sites)
    except (TypeError, ValueError, OverflowError):
        raise FillError(f"csl_fill width {sites!r} is not a number of "
                        "sites") from None
    if count != sites or count < 1:
        raise FillError(f"csl_fill needs a whole number of sites, at least "
                        f"one, not {sites!r}")
    return count


def plan(sites):
    """Capacitor gates of a fill of the given width in sites.

    A width with room for one capacitor gets the VBC one. A wider fill gives
    VBP the shortest gate that its line pad allows and VBC the rest, since
    every slice's own M_P already holds VBP."""
    count = _site_count(sites)
    room = count * t.SITE_WIDTH - 2 * EDGE
    shortest = _even_grid(taps.shortest_gate(), up=True)

    # rails, wells and lines only
    if room < 2 * END_STRIP + shortest - 1e-9:
        return Plan(count, None, None)

    # VBC alone
    pair = 2 * END_STRIP + SHARED_STRIP
    if room < pair + 2 * shortest - 1e-9:
        length = _even_grid(room - 2 * END_STRIP)
        return Plan(count, Gate(WIDTH, length), None)

    # VBC and the shortest VBP
    length = _even_grid(room - pair - shortest)
    return Plan(count, Gate(WIDTH, length), Gate(WIDTH, shortest))


def _pair(drawing, left, vbc_length, vbp_length):
    """VBC and VBP gates on one Activ around a shared VDD strip."""
    device = devices.folded(drawing, left, t.PMOS_BOTTOM, WIDTH,
                            (vbc_length, vbp_length))
    for index, line_y in enumerate((t.VBC_Y, t.VBP_Y)):
        x0, x1 = device.gates[index]
        bar = devices.poly_bar(drawing, x0, x1, line_y)
        devices.gate(drawing, device, index, bar[3])
        devices.line_contact(drawing, (x0 + x1) / 2, line_y)

    low = device.bottom + R("Cnt.c")
    high = device.top - R("Cnt.c")
    for index in range(len(device.strips)):
        devices.strap(drawing, device.centre(index), low, high,
                      up_to=devices.vdd_edge(), pin=True)
    return device


def csl_fill(name, sites):
    sizes = plan(sites)
    drawing = Drawing(name)
    devices.frame(drawing, sizes.sites * t.SITE_WIDTH)

    # decoupling of VBC, and of VBP where there is room
    if sizes.vbp:
        _pair(drawing, EDGE, sizes.vbc.length, sizes.vbp.length)
    elif sizes.vbc:
        taps.capacitor(drawing, EDGE, taps.VBC_CAP_TOP, sizes.vbc.length,
                       t.VBC_Y)
    return drawing.cell
