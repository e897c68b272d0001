# ------------------------------------------------------------------------------
# zolin/taps.py    well ties and bias-line decoupling
# ------------------------------------------------------------------------------

from zolin import devices, rules
from zolin import template as t
from zolin.devices import END_STRIP
from zolin.drawing import Drawing

R = rules.value

TAP_SITES = 10

# VBC decoupling of one tap: 3.48 um / 1.60 um gives about 65 fF, which covers
# 12 fF for each x1 current source of a 25 um tap interval (5.2 sources).
VBC_CAP_LENGTH = 1.60

# Top of a VBC capacitor, whose gate contact on the VBC line keeps Cnt.e
VBC_CAP_TOP = t.VBC_Y - R("Cnt.a") / 2 - R("Cnt.e")


class TapError(ValueError):
    pass


def shortest_gate():
    """Shortest capacitor gate whose line pad keeps M1.b from the VDD straps."""
    return (devices.PAD + 2 * R("M1.b") + devices.STRAP_WIDTH
            - 2 * (R("Cnt.f") + R("Cnt.a") / 2))


def _vdd_straps(drawing, device):
    low = device.bottom + R("Cnt.c")
    high = device.top - R("Cnt.c")
    for index in (0, len(device.strips) - 1):
        devices.strap(drawing, device.centre(index), low, high,
                      up_to=devices.vdd_edge(), pin=True)


def capacitor(drawing, left, top, length, line_y):
    """PMOS with source and drain on VDD and its gate on a bias line."""
    device = devices.folded(drawing, left, t.PMOS_BOTTOM, top - t.PMOS_BOTTOM,
                            (length,))
    x0, x1 = device.gates[0]
    bar = devices.poly_bar(drawing, x0, x1, line_y)
    devices.gate(drawing, device, 0, bar[3])
    devices.line_contact(drawing, (x0 + x1) / 2, line_y)
    _vdd_straps(drawing, device)
    return device


def _stack(drawing, x, y):
    """Via2 pair along the bias line, Via3 pair along the stripe."""
    pitch = R("V2.a") + R("V2.b")
    for offset in (-pitch / 2, pitch / 2):
        drawing.square("Via2", x + offset, y, R("V2.a"))
        drawing.square("Via3", x, y + offset, R("V3.a"))
    half = pitch / 2 + R("V2.a") / 2 + R("M3.c1")
    drawing.rect("Metal3", x - half, y - half, x + half, y + half)


def nwell_tie(drawing, width):
    """NWell tie across the VDD rail, contacts on site centres."""
    half = R("Cnt.a") / 2 + R("Cnt.c")
    left = R("NW.e")
    right = width - R("NW.e")
    drawing.rect("Activ", left, t.NWELL_TIE_Y - half, right,
                 t.NWELL_TIE_Y + half)
    for index in range(round(width / t.SITE_WIDTH)):
        x = (index + 0.5) * t.SITE_WIDTH
        if left + R("Cnt.c") <= x - R("Cnt.a") / 2 and \
                x + R("Cnt.a") / 2 <= right - R("Cnt.c"):
            drawing.square("Cont", x, t.NWELL_TIE_Y, R("Cnt.a"))


def substrate_tie(drawing, left, right, pin=False):
    """Substrate tie above the VSS rail, strapped down to it."""
    half = R("Cnt.a") / 2 + R("Cnt.c")
    y = t.SUBSTRATE_TIE_Y
    drawing.rect("Activ", left, y - half, right, y + half)
    drawing.rect("pSD", left - R("pSD.c1"), y - half - R("pSD.c1"),
                 right + R("pSD.c1"), y + half + R("pSD.c1"))
    start, end = devices.contact_row(drawing, y, left + R("Cnt.c"),
                                     right - R("Cnt.c"))
    draw = drawing.pin if pin else drawing.rect
    draw("Metal1", start - R("M1.c1"), t.VSS_Y, end + R("M1.c1"),
         y + R("Cnt.a") / 2 + R("M1.c1"))


def csl_tap(name="csl_tap", sites=TAP_SITES):
    width = sites * t.SITE_WIDTH
    vbp_left = R("NW.c") + 2 * END_STRIP + VBC_CAP_LENGTH + R("Act.b")
    vbp_length = width - R("NW.c") - END_STRIP - vbp_left - END_STRIP
    if vbp_length < shortest_gate() - 1e-9:
        raise TapError(f"csl_tap of {sites} sites has no room for its VBP "
                       "capacitor")
    drawing = Drawing(name)
    devices.frame(drawing, width)

    # ties on both rails
    nwell_tie(drawing, width)
    substrate_tie(drawing, R("NW.e"), width - R("NW.e"), pin=True)

    # decoupling of VBC and VBP to VDD
    capacitor(drawing, R("NW.c"), VBC_CAP_TOP, VBC_CAP_LENGTH, t.VBC_Y)
    capacitor(drawing, vbp_left, t.PMOS_TOP, vbp_length, t.VBP_Y)

    # stripes that join the rows
    centre = width / 2
    stripe_half = t.STRIPE_WIDTH / 2
    for net, x, y in (("VBP", centre - t.STRIPE_OFFSET, t.VBP_Y),
                      ("VBC", centre + t.STRIPE_OFFSET, t.VBC_Y)):
        _stack(drawing, x, y)
        drawing.pin(t.STRIPE_LAYER, x - stripe_half, 0, x + stripe_half,
                    t.HEIGHT)
        drawing.label(t.STRIPE_LAYER, net, x, t.HEIGHT / 2, devices.POWER)
    return drawing.cell
