# ------------------------------------------------------------------------------
# zolin/cells.py    CSL slice generator
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from zolin import rules
from zolin import template as t
from zolin.drawing import Drawing, snap

R = rules.value

# Source strip at the end of a row, and a drain strip shared by two gates
END_STRIP = R("Cnt.c") + R("Cnt.a") + R("Cnt.f")
SHARED_STRIP = 2 * R("Cnt.f") + R("Cnt.a")

PIN_WIDTH = 0.26
STRAP_WIDTH = 0.20
PAD = R("Cnt.a") + 2 * 0.075


class ParameterError(ValueError):
    pass


def _round_up_sites(width):
    return math.ceil(width / t.SITE_WIDTH - 1e-9) * t.SITE_WIDTH


def _frame(drawing, width):
    """Boundary, rails, wells and the VBP line shared by every slice."""
    half = t.RAIL_WIDTH / 2
    drawing.rect("prBoundary", 0, 0, width, t.HEIGHT)
    drawing.pin("Metal1", 0, t.VSS_Y - half, width, t.VSS_Y + half)
    drawing.pin("Metal1", 0, t.VDD_Y - half, width, t.VDD_Y + half)
    drawing.label("Metal1", "VSS", width / 2, t.VSS_Y)
    drawing.label("Metal1", "VDD", width / 2, t.VDD_Y)

    drawing.rect("NWell", 0, t.NWELL_Y, width, t.NWELL_TOP)
    drawing.rect("pSD", 0, t.PSD_Y, width, t.PSD_TOP)

    vbp = t.VBP_WIDTH / 2
    drawing.pin(t.VBP_LAYER, 0, t.VBP_Y - vbp, width, t.VBP_Y + vbp)
    drawing.label(t.VBP_LAYER, "VBP", width / 2, t.VBP_Y)


def _vbp_gate_contact(drawing, x):
    """Poly contact, Metal1 pad and Via1 onto the VBP line at x."""
    drawing.square("Cont", x, t.VBP_Y, R("Cnt.a"))
    drawing.square("Metal1", x, t.VBP_Y, PAD + 0.0)
    drawing.square("Via1", x, t.VBP_Y, R("V1.a"))


# ------------------------------------------------------------------------------
# Inverter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class InverterSize:
    gv: float = 5.0
    wp: float = 8.0
    lp: float = 1.0
    p_fingers: int = 2
    wl: float = 0.5
    ll: float = 0.5

    @property
    def wd(self):
        return self.wl

    @property
    def ld(self):
        return snap(self.gv * self.ll)


@dataclass(frozen=True)
class DrainReport:
    area_um2: float
    perimeter_um: float
    edge_perimeter_um: float


def check_inverter(size):
    """Raise ParameterError naming the rule that a size breaks."""
    if size.gv <= 1:
        raise ParameterError(f"Gv = {size.gv}: Gv must be greater than 1, so "
                             "that M_L is stronger than M_D")
    for label, width in (("W_L", size.wl), ("W_P finger",
                                            size.wp / max(size.p_fingers, 1))):
        if width < R("Act.a"):
            raise ParameterError(f"Act.a: {label} of {width} um is below the "
                                 f"minimum Activ width {R('Act.a')} um")
        if width < R("Cnt.a") + 2 * R("Cnt.c"):
            raise ParameterError(f"Cnt.c: {label} of {width} um can't enclose "
                                 "a contact")
    for label, length in (("L_L", size.ll), ("L_P", size.lp),
                          ("L_D", size.ld)):
        if length < R("Gat.a"):
            raise ParameterError(f"Gat.a: {label} of {length} um is below the "
                                 f"minimum GatPoly width {R('Gat.a')} um")
    if size.p_fingers < 1:
        raise ParameterError("M_P needs at least one finger")
    finger = size.wp / size.p_fingers
    band = t.PMOS_TOP - t.PMOS_BOTTOM
    if finger > band + 1e-9:
        raise ParameterError(f"template height: {size.p_fingers} finger(s) of "
                             f"{finger} um do not fit the {band:.2f} um PMOS "
                             f"band of the {t.HEIGHT} um slice")
    if size.p_fingers != 2:
        raise ParameterError(f"M_P is drawn as two fingers around one shared "
                             f"drain; {size.p_fingers} fingers are not drawn")
    nmos_top = t.NMOS_BOTTOM + size.wl
    if nmos_top + R("NW.d") > t.NWELL_Y + 1e-9:
        raise ParameterError(f"NW.d: W_L of {size.wl} um brings N+Activ "
                             "within the NWell space of the template")
    poly_top = nmos_top + R("Cnt.e") + R("Cnt.a") + R("Cnt.d")
    if poly_top + R("Gat.b") > t.PMOS_BOTTOM - R("Gat.c") + 1e-9:
        raise ParameterError(f"Gat.b: W_L of {size.wl} um leaves no GatPoly "
                             "space below the PMOS band")


def drain_report(size):
    finger = size.wp / size.p_fingers
    drains = size.p_fingers // 2
    area = drains * SHARED_STRIP * finger
    edges = drains * 2 * SHARED_STRIP
    return DrainReport(round(area, 6), round(edges + drains * 2 * finger, 6),
                       round(edges, 6))


def csl_inv(name="csl_inv_x1", size=InverterSize()):
    check_inverter(size)
    drawing = Drawing(name)
    half_contact = R("Cnt.a") / 2
    rail_edge = t.VSS_Y + t.RAIL_WIDTH / 2

    # x plan: input strip on the Metal2 track at 0.96 um, Y on a later track
    input_x = 2 * t.METAL2_PITCH
    nmos_left = snap(input_x - END_STRIP - size.ll / 2)
    ml_left = nmos_left + END_STRIP
    ml_right = ml_left + size.ll
    nmos_drain_x = ml_right + SHARED_STRIP / 2
    md_left = ml_right + SHARED_STRIP
    md_right = md_left + size.ld
    nmos_right = md_right + END_STRIP

    input_right = input_x + PIN_WIDTH / 2
    pmos_left_min = input_right + R("M1.b") - (R("Cnt.c") - (STRAP_WIDTH -
                                                            R("Cnt.a")) / 2)
    drain_offset = END_STRIP + size.lp + SHARED_STRIP / 2
    output_x = math.ceil((pmos_left_min + drain_offset) / t.METAL2_PITCH
                         - 1e-9) * t.METAL2_PITCH
    pmos_left = snap(output_x - drain_offset)
    pmos_right = pmos_left + 2 * drain_offset

    width = _round_up_sites(max(nmos_right + R("Act.b") / 2,
                                pmos_right + R("NW.c")))
    _frame(drawing, width)

    # NMOS row: source, M_L, shared drain, M_D, source
    nmos_top = t.NMOS_BOTTOM + size.wl
    drawing.rect("Activ", nmos_left, t.NMOS_BOTTOM, nmos_right, nmos_top)
    gate_contact_y = nmos_top + R("Cnt.e") + half_contact
    poly_top = gate_contact_y + half_contact + R("Cnt.d")
    poly_bottom = t.NMOS_BOTTOM - R("Gat.c")
    drawing.rect("GatPoly", ml_left, poly_bottom, ml_right, poly_top)
    drawing.rect("GatPoly", md_left, poly_bottom, md_right, poly_top)

    source_low = t.NMOS_BOTTOM + R("Cnt.c")
    drain_low = max(source_low, rail_edge + R("M1.b") + R("M1.c1"))
    contact_high = nmos_top - R("Cnt.c")
    for x in (nmos_left + R("Cnt.c") + half_contact,
              nmos_right - R("Cnt.c") - half_contact):
        _, top = drawing.contact_column(x, source_low, contact_high)
        drawing.pin("Metal1", x - STRAP_WIDTH / 2, rail_edge - 0.1,
                     x + STRAP_WIDTH / 2, top + R("M1.c1"))
    drain_bottom, _ = drawing.contact_column(nmos_drain_x, drain_low,
                                             contact_high)

    # input A on M_L's gate contact
    input_x = (ml_left + ml_right) / 2
    pad_half = PAD / 2
    drawing.square("Cont", input_x, gate_contact_y, R("Cnt.a"))
    input_top = 7 * t.METAL1_PITCH
    drawing.pin("Metal1", input_x - PIN_WIDTH / 2, gate_contact_y - pad_half,
                input_x + PIN_WIDTH / 2, input_top)
    drawing.label("Metal1", "A", input_x, 4 * t.METAL1_PITCH)

    # M_D gate tied to Y next to the output strip
    md_contact_x = min(max(output_x, md_left + R("Cnt.d") + half_contact),
                       md_right - R("Cnt.d") - half_contact)
    drawing.square("Cont", md_contact_x, gate_contact_y, R("Cnt.a"))

    # PMOS: source, gate, shared drain, gate, source
    finger = size.wp / size.p_fingers
    pmos_bottom = t.PMOS_TOP - finger
    drawing.rect("Activ", pmos_left, pmos_bottom, pmos_right, t.PMOS_TOP)
    bar_bottom = t.VBP_Y - half_contact - R("Cnt.d")
    bar_top = t.VBP_Y + half_contact + R("Cnt.d")
    gates = []
    for left in (pmos_left + END_STRIP, output_x + SHARED_STRIP / 2):
        gates.append(drawing.rect("GatPoly", left, pmos_bottom - R("Gat.c"),
                                  left + size.lp, bar_top))
    drawing.rect("GatPoly", gates[0][0], bar_bottom, gates[1][2], bar_top)
    _vbp_gate_contact(drawing, output_x)

    pmos_low = pmos_bottom + R("Cnt.c")
    pmos_high = t.PMOS_TOP - R("Cnt.c")
    vdd_edge = t.VDD_Y - t.RAIL_WIDTH / 2
    for x in (pmos_left + R("Cnt.c") + half_contact,
              pmos_right - R("Cnt.c") - half_contact):
        bottom, _ = drawing.contact_column(x, pmos_low, pmos_high)
        drawing.pin("Metal1", x - STRAP_WIDTH / 2, bottom - R("M1.c1"),
                    x + STRAP_WIDTH / 2, vdd_edge + 0.1)

    output_top = t.VBP_Y - PAD / 2 - 0.20
    drawing.contact_column(output_x, pmos_low,
                           output_top - R("M1.c1"))

    # output Y: PMOS drain strip, jog, NMOS drain
    jog_bottom = gate_contact_y - pad_half
    jog_top = gate_contact_y + pad_half
    drawing.pin("Metal1", output_x - PIN_WIDTH / 2, jog_bottom,
                output_x + PIN_WIDTH / 2, output_top)
    drawing.pin("Metal1", nmos_drain_x - STRAP_WIDTH / 2,
                drain_bottom - R("M1.c1"), nmos_drain_x + STRAP_WIDTH / 2,
                jog_top)
    drawing.pin("Metal1", nmos_drain_x - STRAP_WIDTH / 2, jog_bottom,
                max(output_x + PIN_WIDTH / 2, md_contact_x + pad_half),
                jog_top)
    drawing.label("Metal1", "Y", output_x, 6 * t.METAL1_PITCH)
    return drawing.cell


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

TAP_SITES = 8


def csl_tap(name="csl_tap", sites=TAP_SITES):
    width = sites * t.SITE_WIDTH
    stripe_half = t.VBP_STRIPE_WIDTH / 2
    if width < t.VBP_STRIPE_WIDTH + R("M4.e") + 2 * (R("NW.c") + END_STRIP
                                                     + R("Gat.a")):
        raise ParameterError(f"csl_tap of {sites} sites has no room for its "
                             "decoupling device")
    drawing = Drawing(name)
    _frame(drawing, width)
    half_contact = R("Cnt.a") / 2
    centre = width / 2

    # NWell tie across the VDD rail
    tie_half = half_contact + R("Cnt.c")
    tie_left = R("NW.e")
    tie_right = width - R("NW.e")
    drawing.rect("Activ", tie_left, t.NWELL_TIE_Y - tie_half, tie_right,
                 t.NWELL_TIE_Y + tie_half)
    for index in range(sites):
        x = (index + 0.5) * t.SITE_WIDTH
        if tie_left + R("Cnt.c") <= x - half_contact and \
                x + half_contact <= tie_right - R("Cnt.c"):
            drawing.square("Cont", x, t.NWELL_TIE_Y, R("Cnt.a"))

    # substrate tie above the VSS rail
    tie_y = t.SUBSTRATE_TIE_Y
    drawing.rect("Activ", tie_left, tie_y - tie_half, tie_right,
                 tie_y + tie_half)
    drawing.rect("pSD", tie_left - R("pSD.c1"), tie_y - tie_half
                 - R("pSD.c1"), tie_right + R("pSD.c1"),
                 tie_y + tie_half + R("pSD.c1"))
    start, end = drawing.contact_row(tie_y, tie_left + R("Cnt.c"),
                                     tie_right - R("Cnt.c"))
    drawing.pin("Metal1", start - R("M1.c1"), t.VSS_Y, end + R("M1.c1"),
                tie_y + half_contact + R("M1.c1"))

    # VBP decoupling: one PMOS, gate on VBP, source and drain on VDD
    cap_left = R("NW.c")
    cap_right = width - R("NW.c")
    drawing.rect("Activ", cap_left, t.PMOS_BOTTOM, cap_right, t.PMOS_TOP)
    gate_left = cap_left + END_STRIP
    gate_right = cap_right - END_STRIP
    drawing.rect("GatPoly", gate_left, t.PMOS_BOTTOM - R("Gat.c"), gate_right,
                 t.VBP_Y + half_contact + R("Cnt.d"))
    strap_x = (cap_left + R("Cnt.c") + half_contact,
               cap_right - R("Cnt.c") - half_contact)
    contact_x = max(gate_left + R("Cnt.d") + half_contact,
                    strap_x[0] + STRAP_WIDTH / 2 + R("M1.b") + PAD / 2)
    _vbp_gate_contact(drawing, math.ceil(contact_x / 0.01 - 1e-9) * 0.01)
    vdd_edge = t.VDD_Y - t.RAIL_WIDTH / 2
    for x in strap_x:
        bottom, _ = drawing.contact_column(x, t.PMOS_BOTTOM + R("Cnt.c"),
                                           t.PMOS_TOP - R("Cnt.c"))
        drawing.pin("Metal1", x - STRAP_WIDTH / 2, bottom - R("M1.c1"),
                    x + STRAP_WIDTH / 2, vdd_edge + 0.1)

    # VBP stack onto the Metal4 stripe that joins rows
    via_pitch = R("V2.a") + R("V2.b")
    for x in (centre - via_pitch / 2, centre + via_pitch / 2):
        drawing.square("Via2", x, t.VBP_Y, R("V2.a"))
        drawing.square("Via3", x, t.VBP_Y, R("V3.a"))
    pad_half = via_pitch / 2 + R("V2.a") / 2 + R("M3.c1")
    drawing.rect("Metal3", centre - pad_half, t.VBP_Y - t.VBP_WIDTH / 2,
                 centre + pad_half, t.VBP_Y + t.VBP_WIDTH / 2)
    drawing.pin(t.VBP_STRIPE_LAYER, centre - stripe_half, 0,
                centre + stripe_half, t.HEIGHT)
    drawing.label(t.VBP_STRIPE_LAYER, "VBP", centre, t.HEIGHT / 2)
    return drawing.cell


LIBRARY = {
    "csl_inv_x1": csl_inv,
    "csl_tap": csl_tap,
}
