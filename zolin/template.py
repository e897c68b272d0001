# ------------------------------------------------------------------------------
# zolin/template.py    slice template shared by generator and LEF
# ------------------------------------------------------------------------------

from zolin import rules

SITE_NAME = "zolin_site"
SITE_WIDTH = 0.48
HEIGHT = 6.30
METAL1_PITCH = 0.42
METAL2_PITCH = 0.48

# ------------------------------------------------------------------------------
# Rails and bias lines
# ------------------------------------------------------------------------------

RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = HEIGHT
BIAS_LAYER = "Metal2"
BIAS_WIDTH = 0.30
VBP_Y = 5.72
VBC_Y = 5.20
# Metal1 pad of a gate contact onto a bias line
LINE_PAD = 0.31

STRIPE_LAYER = "Metal4"

# The VBP stripe lies left of the tap centre and the VBC stripe right of it,
# at equal distances, so a row flipped about X meets each with its own kind.
# A stripe no wider than a site less M4.b leaves no Metal4 sliver where taps
# of neighbouring rows are shifted by whole sites.
STRIPE_WIDTH = 0.26
STRIPE_OFFSET = 0.72

# ------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------
# NWell and the pSD band of the PMOS half run across the whole slice, so
# abutting slices merge them. NWell reaches past the VDD rail to enclose the
# NWell ties that csl_tap places on the rail.

NWELL_Y = 1.14
NWELL_TOP = HEIGHT + 0.39
PSD_Y = 1.14
PSD_TOP = 6.00

# PMOS active band and NMOS active band of every slice
PMOS_BOTTOM = 1.50
PMOS_TOP = 5.50
NMOS_BOTTOM = 0.27

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

TAP_INTERVAL = 25.0

# The substrate tie sits wholly inside the slice, above the VSS rail. On the
# rail it would bring pSD within pSD.j of the NMOS gates of the mirrored row.
SUBSTRATE_TIE_Y = 0.34

# NWell tie contacts straddle the VDD rail on site centres, so every shifted
# or mirrored neighbour lands its contacts on the same squares.
NWELL_TIE_Y = HEIGHT


def sites(width):
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-6:
        raise ValueError(f"width {width} um is not a whole number of sites")
    return count


def check():
    """Raise if the template itself breaks a rule it depends on."""
    faults = []
    if PMOS_BOTTOM - NWELL_Y < rules.value("NW.c") - 1e-9:
        faults.append("NW.c: PMOS band too close to the NWell edge")
    if PMOS_BOTTOM - PSD_Y < rules.value("pSD.i") - 1e-9:
        faults.append("pSD.i: PMOS gate too close to the pSD edge")
    if PSD_TOP - PMOS_TOP < rules.value("pSD.i") - 1e-9:
        faults.append("pSD.i: PMOS gate too close to the pSD top")
    if NWELL_TOP - HEIGHT < rules.value("NW.e") + 0.15 - 1e-9:
        faults.append("NW.e: NWell does not enclose the rail tie")
    tie_psd = (SUBSTRATE_TIE_Y - rules.value("Cnt.a") / 2 - rules.value("Cnt.c")
               - rules.value("pSD.c1"))
    if tie_psd + NMOS_BOTTOM < rules.value("pSD.j") - 1e-9:
        faults.append("pSD.j: substrate tie pSD too close to the mirrored "
                      "row's NMOS gates")
    if 2 * tie_psd < rules.value("pSD.b") - 1e-9:
        faults.append("pSD.b: substrate tie pSD too close to the mirrored "
                      "tap's")
    if VBP_Y - VBC_Y - BIAS_WIDTH < rules.value("M2.b") - 1e-9:
        faults.append("M2.b: VBC line too close to the VBP line")
    if VBP_Y + LINE_PAD / 2 + rules.value("M1.b") > \
            VDD_Y - RAIL_WIDTH / 2 + 1e-9:
        faults.append("M1.b: VBP contact pad too close to the VDD rail")
    if 2 * STRIPE_OFFSET - STRIPE_WIDTH < rules.value("M4.b") - 1e-9:
        faults.append("M4.b: VBP and VBC stripes too close")
    if STRIPE_WIDTH > SITE_WIDTH - rules.value("M4.b") + 1e-9:
        faults.append("M4.b: stripes of taps shifted by one site would "
                      "touch")
    if STRIPE_WIDTH < rules.value("M4.a") - 1e-9:
        faults.append("M4.a: stripe narrower than the Metal4 minimum")
    if TAP_INTERVAL / 2 > rules.value("LU.b") + 1e-9:
        faults.append("LU.b: tap interval too long for the latch-up rule")
    if faults:
        raise ValueError("; ".join(faults))
