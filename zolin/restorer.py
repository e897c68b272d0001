# ------------------------------------------------------------------------------
# zolin/restorer.py    CSL to full-swing CMOS level restorer
# ------------------------------------------------------------------------------

import math

from zolin import devices, rules, stages
from zolin import template as t
from zolin.devices import END_STRIP, PAD, STRAP_WIDTH
from zolin.drawing import Drawing, snap

R = rules.value

# Output inverter, minimum length; W_N fills the NMOS band of the x1 stage
INVERTER_WP = 1.0
INVERTER_WN = stages.StageSize().wl
INVERTER_L = R("Gat.a")
INVERTER_SITES = 3


class RestorerError(ValueError):
    pass


def _inverter(drawing, x0, gate_y):
    """Static CMOS inverter from a pad at gate_y; returns the pad and Y x."""
    # The drain strap sits on a Metal2 track, so the router meets Y on one
    track = math.ceil((x0 + R("Act.b") / 2 + 2 * END_STRIP + INVERTER_L
                       - R("Cnt.c") - R("Cnt.a") / 2) / t.METAL2_PITCH - 1e-9)
    output_x = track * t.METAL2_PITCH
    left = snap(output_x - 2 * END_STRIP - INVERTER_L + R("Cnt.c")
                + R("Cnt.a") / 2)
    right = left + 2 * END_STRIP + INVERTER_L
    if right + R("Act.b") / 2 > x0 + INVERTER_SITES * t.SITE_WIDTH + 1e-9:
        raise RestorerError(f"output inverter does not fit "
                            f"{INVERTER_SITES} sites")

    nmos = devices.folded(drawing, left, t.NMOS_BOTTOM, INVERTER_WN,
                          (INVERTER_L,))
    pmos = devices.folded(drawing, left, t.PMOS_BOTTOM, INVERTER_WP,
                          (INVERTER_L,))
    gate_left, gate_right = nmos.gates[0]
    drawing.rect("GatPoly", gate_left, nmos.bottom - R("Gat.c"), gate_right,
                 pmos.top + R("Gat.c"))

    # input pad left of the gate, M1.b clear of the Y strap
    half = R("Cnt.a") / 2 + R("Cnt.d")
    pad_x = snap(output_x - STRAP_WIDTH / 2 - R("M1.b") - PAD / 2)
    if pad_x - half < x0 + R("Gat.b") / 2 - 1e-9:
        raise RestorerError("Gat.b: input pad too close to the branch beside it")
    if gate_y - half < nmos.top + R("Gat.d") - 1e-9:
        raise RestorerError("Gat.d: input pad too close to the NMOS")
    drawing.rect("GatPoly", pad_x - half, gate_y - half, gate_right,
                 gate_y + half)
    drawing.square("Cont", pad_x, gate_y, R("Cnt.a"))
    drawing.square("Metal1", pad_x, gate_y, PAD)

    # sources on the rails
    devices.strap(drawing, nmos.centre(0), nmos.bottom + R("Cnt.c"),
                  nmos.top - R("Cnt.c"), down_to=devices.vss_edge(), pin=True)
    devices.strap(drawing, pmos.centre(0), pmos.bottom + R("Cnt.c"),
                  pmos.top - R("Cnt.c"), up_to=devices.vdd_edge(), pin=True)

    # drains joined by the Y strap
    _, p_end = devices.contact_column(drawing, output_x,
                                      pmos.bottom + R("Cnt.c"),
                                      pmos.top - R("Cnt.c"))
    devices.strap(drawing, output_x,
                  max(nmos.bottom + R("Cnt.c"), stages._rail_clear()),
                  nmos.top - R("Cnt.c"), up_to=p_end + R("M1.c1"), pin=True)
    drawing.label("Metal1", "Y", output_x, gate_y, devices.OUTPUT)
    return pad_x, output_x


def csl2cmos(name="csl2cmos_x1", size=stages.StageSize()):
    """x1 stage on A, an M_I branch on its output and one on A, inverter; Y = A.

    Exactly one branch conducts in either state, so the supply current
    does not follow the data."""
    stages.check_stage(size)
    pitch = stages.plan(size).width
    drawing = Drawing(name)
    devices.frame(drawing, 3 * pitch + INVERTER_SITES * t.SITE_WIDTH)
    gate_y = stages.plan(size).gate_contact_y

    # x1 stage A to AN, the branch on AN, the branch on A
    (a_x, an_x), = stages.stage(drawing, 0, size, input="A", output=None)
    dummy_x, _ = stages._body(drawing, pitch, size, None, None, diode=False)
    branch_x, n1_x = stages._body(drawing, 2 * pitch, size, None, None,
                                  diode=False)
    pad_x, _ = _inverter(drawing, 3 * pitch, gate_y)

    # A on Metal2 at the gate contacts, AN above it, where the input of the
    # AN branch is carried up to meet it
    stages.join(drawing, "A", [a_x, branch_x], gate_y, devices.INPUT)
    via_top = stages.Y_BAR_Y + R("V1.a") / 2 + R("V1.c1")
    drawing.rect("Metal1", dummy_x - stages.PIN_WIDTH / 2, gate_y,
                 dummy_x + stages.PIN_WIDTH / 2, via_top)
    stages.join(drawing, None, [an_x, dummy_x], stages.Y_BAR_Y,
                devices.INPUT)
    stages.join(drawing, None, [n1_x, pad_x], gate_y, devices.INPUT)
    return drawing.cell
