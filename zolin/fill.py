# ------------------------------------------------------------------------------
# zolin/fill.py    fill slices with bias-line decoupling
# ------------------------------------------------------------------------------

import math
from typing import NamedTuple

from zolin import devices, rules, taps
from zolin import template as t
from zolin.devices import END_STRIP, SHARED_STRIP
from zolin.drawing import GRID, Drawing, snap_up

R = rules.value

# The capacitors keep Act.b / 2 from both cell edges, as the logic slices
# do. NWell runs on through every neighbour, and a fill never ends a row,
# because a row starts and ends with csl_tap.
EDGE = snap_up(R("Act.b") / 2)

# A gate on VBC is no taller than the VBC capacitor of the tap, whose contact
# on the VBC line keeps Cnt.e from its Activ. A capacitor on VBP alone fills
# the PMOS band.
WIDTH = round(taps.VBC_CAP_TOP - t.PMOS_BOTTOM, 6)
VBP_WIDTH = round(t.PMOS_TOP - t.PMOS_BOTTOM, 6)

# VBP takes two thirds of the gate length of a pair. The vbp bench moves a
# static slice's current mostly through VBP, and the VBC capacitance of the
# taps already meets the 12 fF per x1 source of the plan.
VBP_SHARE = 2 / 3

# One capacitor needs two end strips and the shortest gate, 1.17 um, between
# the edges, and two on one Activ need 2.04 um. Fills of 1 and 2 sites are
# therefore drawn without a capacitor (rails, wells and lines only), 3 to 4
# sites hold a VBP capacitor alone, and 5 sites or more hold both.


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

    A width with room for one capacitor gets a VBP one of the full PMOS
    band. A wider fill puts a VBC and a VBP gate on one Activ, VBP taking
    VBP_SHARE of the gate length and neither less than the shortest gate."""
    count = _site_count(sites)
    room = count * t.SITE_WIDTH - 2 * EDGE
    shortest = _even_grid(taps.shortest_gate(), up=True)

    # rails, wells and lines only
    if room < 2 * END_STRIP + shortest - 1e-9:
        return Plan(count, None, None)

    # VBP alone
    pair = 2 * END_STRIP + SHARED_STRIP
    if room < pair + 2 * shortest - 1e-9:
        length = _even_grid(room - 2 * END_STRIP)
        return Plan(count, None, Gate(VBP_WIDTH, length))

    # VBC and VBP on one Activ
    total = room - pair
    vbp = max(_even_grid(VBP_SHARE * total), shortest)
    vbc = _even_grid(total - vbp)
    if vbc < shortest - 1e-9:
        vbc = shortest
        vbp = _even_grid(total - vbc)
    return Plan(count, Gate(WIDTH, vbc), Gate(WIDTH, vbp))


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

    # decoupling of VBP, and of VBC where there is room
    if sizes.vbc:
        _pair(drawing, EDGE, sizes.vbc.length, sizes.vbp.length)
    elif sizes.vbp:
        taps.capacitor(drawing, EDGE, t.PMOS_TOP, sizes.vbp.length, t.VBP_Y)
    return drawing.cell
