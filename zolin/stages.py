# ------------------------------------------------------------------------------
# zolin/stages.py    CSL inverter stages of any drive
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from zolin import devices, rules
from zolin.design import STAGE
from zolin import template as t
from zolin.devices import (END_STRIP, PAD, SHARED_STRIP, STEPPED_STRIP,
                           STRAP_WIDTH)
from zolin.drawing import GRID, Drawing, snap, snap_up

R = rules.value

CASCODE = "cascode"
SINGLE = "single"
FORMS = (CASCODE, SINGLE)

PIN_WIDTH = 0.26

# The input pin covers the Metal1 tracks at 0.84 um and 1.26 um
A_TOP = 3 * t.METAL1_PITCH + R("M1.a") / 2

# Metal2 bar that joins the outputs of a stage of drive 2 or more; the
# inputs are joined at the gate contact height
Y_BAR_Y = 1.60


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class StageSize:
    gv: float = STAGE["gv"]
    wp: float = STAGE["wp"]
    lp: float = STAGE["lp"]
    wc: float = STAGE["wc"]
    lc: float = STAGE["lc"]
    wl: float = STAGE["wl"]
    ll: float = STAGE["ll"]
    l_fingers: int = STAGE["l_fingers"]
    wd: float = STAGE["wd"]
    source: str = CASCODE
    p_fingers: int = 2
    c_fingers: int = 2

    @property
    def ld(self):
        """M_D's length from Gv = (W/L)_L / (W/L)_D, on the nearest grid line."""
        exact = self.gv * self.ll * self.wd / (self.l_fingers * self.wl)
        return snap(round(exact / GRID) * GRID)


@dataclass(frozen=True)
class Junction:
    area_um2: float
    perimeter_um: float
    edge_perimeter_um: float


@dataclass(frozen=True)
class DrainReport:
    """PMOS diffusion on Y, which is C_CS, and on the inner node X."""
    y: Junction
    x: Junction


# ------------------------------------------------------------------------------
# Plan of one body
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    margin: float
    p_left: float
    p_right: float
    p_drain_x: float
    c_left: float
    c_right: float
    c_drain_x: float
    input_x: float
    nmos_left: float
    nmos_right: float
    nmos_drain_x: float
    output_x: float
    width: float
    gate_contact_y: float
    leg_x: float         # left edge of the Y leg beside A, or None


def _round_up_sites(width):
    return math.ceil(width / t.SITE_WIDTH - 1e-9) * t.SITE_WIDTH


def nmos_lengths(size):
    """Gate lengths of the NMOS row, left to right: M_L's fingers, M_D."""
    return (size.ll,) * size.l_fingers + (size.ld,)


def plan(size):
    margin = snap_up(R("Act.b") / 2)
    p_left = margin
    p_right = p_left + 2 * END_STRIP + SHARED_STRIP + 2 * size.lp
    p_drain_x = p_left + END_STRIP + size.lp + SHARED_STRIP / 2
    c_left = p_right + R("Act.b")
    c_right = c_left + 2 * END_STRIP + SHARED_STRIP + 2 * size.lc
    c_drain_x = c_left + END_STRIP + size.lc + SHARED_STRIP / 2
    cascode = size.source == CASCODE
    pmos_right = c_right if cascode else p_right

    # The NMOS row: source, M_L, Y, M_L, source ..., M_D, end strip; the
    # strip before a narrower M_D is a stepped one
    row = (2 * END_STRIP + size.l_fingers * SHARED_STRIP
           + sum(nmos_lengths(size)))
    if size.wd < size.wl - 1e-9:
        row += STEPPED_STRIP - SHARED_STRIP

    # A sits on the first Metal2 track whose gate contact M_L's first gate
    # can hold with the row at the margin. The row is centred on A where
    # that costs no site, and otherwise starts as far left as A allows.
    held = R("Cnt.a") / 2 + R("Cnt.d")
    tracks = math.ceil((margin + END_STRIP + held) / t.METAL2_PITCH - 1e-9)
    input_x = tracks * t.METAL2_PITCH
    centred = max(margin, input_x - END_STRIP - size.ll / 2)
    leftmost = max(margin, input_x + held - size.ll - END_STRIP)

    def width_from(left):
        return _round_up_sites(max(left + row, pmos_right) + margin)

    # The Y strap beside A steps right, above its contacts, where it would
    # come within M1.b of the A pin; the leg must overlap the strap
    a_right = input_x + PIN_WIDTH / 2

    def leg_from(left):
        drain_x = snap(left + END_STRIP + size.ll + SHARED_STRIP / 2)
        if drain_x - STRAP_WIDTH / 2 - a_right >= R("M1.b") - 1e-9:
            return None, True
        leg = snap_up(a_right + R("M1.b"))
        return leg, drain_x + STRAP_WIDTH / 2 - leg >= R("M1.a") - 1e-9

    nmos_left = centred
    if width_from(leftmost) < width_from(centred) and leg_from(leftmost)[1]:
        nmos_left = leftmost
    leg_x, _ = leg_from(nmos_left)
    nmos_right = nmos_left + row
    nmos_drain_x = nmos_left + END_STRIP + size.ll + SHARED_STRIP / 2

    width = width_from(nmos_left)
    gate_contact_y = (t.NMOS_BOTTOM + size.wl + R("Cnt.e")
                      + R("Cnt.a") / 2)
    return Plan(margin, p_left, p_right, snap(p_drain_x), c_left, c_right,
                snap(c_drain_x), snap(input_x), snap(nmos_left),
                snap(nmos_right), snap(nmos_drain_x),
                snap(c_drain_x if cascode else p_drain_x), width,
                snap(gate_contact_y), leg_x)


def _rail_clear():
    """Lowest NMOS drain contact whose strap clears the VSS rail."""
    return t.VSS_Y + t.RAIL_WIDTH / 2 + R("M1.b") + R("M1.c1")


def _x_low():
    """Bottom of the X straps and of the bar under M_P's right source."""
    return t.PMOS_BOTTOM + R("Cnt.c") - R("M1.c1")


def _source_low():
    """Lowest contact of M_P's right source, above the X bar."""
    return _x_low() + STRAP_WIDTH + R("M1.b") + R("M1.c1")


def _x_bar(size):
    """Bottom and top of the Metal1 bar of X above M_C."""
    top = t.PMOS_BOTTOM + size.wc / size.c_fingers
    start, end = devices.contact_span(t.PMOS_BOTTOM + R("Cnt.c"),
                                      top - R("Cnt.c"))
    bottom = end + R("M1.c1") + R("M1.b")
    return bottom, bottom + STRAP_WIDTH


# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

def check_stage(size, drive=1):
    """Raise ParameterError naming the rule that a size breaks."""
    if size.source not in FORMS:
        raise ParameterError(f"current source form '{size.source}' is not "
                             f"one of {FORMS}")
    if not isinstance(drive, int) or drive < 1:
        raise ParameterError(f"drive {drive} is not a whole number of x1 "
                             "current sources")
    if size.gv <= 1:
        raise ParameterError(f"Gv = {size.gv}: Gv must be greater than 1, so "
                             "that M_L is stronger than M_D")
    if (isinstance(size.l_fingers, bool) or not isinstance(size.l_fingers, int)
            or size.l_fingers < 1):
        raise ParameterError(f"M_L of {size.l_fingers} fingers: the count "
                             "must be a whole number from 1")
    for label, fingers in (("M_P", size.p_fingers), ("M_C", size.c_fingers)):
        if fingers != 2:
            raise ParameterError(f"{label} is drawn as two fingers around one "
                                 f"shared drain; {fingers} are not drawn")
    length_d = size.ld
    cascode = size.source == CASCODE
    widths = [("W_L", size.wl), ("W_D", size.wd), ("W_P finger", size.wp / 2)]
    lengths = [("L_L", size.ll), ("L_D", length_d), ("L_P", size.lp)]
    if cascode:
        widths.append(("W_C finger", size.wc / 2))
        lengths.append(("L_C", size.lc))
    for label, value in widths + lengths + [("half L_L", size.ll / 2)]:
        try:
            snap(value)
        except ValueError:
            raise ParameterError(f"grid: {label} of {value} um is off the "
                                 f"{R('grid')} um grid") from None
    for label, width in widths:
        if width < R("Cnt.a") + 2 * R("Cnt.c") - 1e-9:
            raise ParameterError(f"Cnt.c: {label} of {width} um can't enclose "
                                 "a contact")
    for label, length in lengths:
        if length < R("Gat.a") - 1e-9:
            raise ParameterError(f"Gat.a: {label} of {length} um is below the "
                                 f"minimum GatPoly width {R('Gat.a')} um")
    for label, length in lengths[:2]:
        if length < R("Cnt.a") + 2 * R("Cnt.d") - 1e-9:
            raise ParameterError(f"Cnt.d: {label} of {length} um can't "
                                 "enclose its gate contact")

    if size.wd > size.wl + 1e-9:
        raise ParameterError(f"W_D of {size.wd} um is wider than the M_L "
                             f"fingers' {size.wl} um; M_D is drawn against "
                             "their top")
    band = t.PMOS_TOP - t.PMOS_BOTTOM
    if size.wp / 2 > band + 1e-9:
        raise ParameterError(f"template height: two M_P fingers of "
                             f"{size.wp / 2} um do not fit the {band:.2f} um "
                             f"PMOS band of the {t.HEIGHT} um slice")
    nmos_top = t.NMOS_BOTTOM + size.wl
    if nmos_top + R("NW.d") > t.NWELL_Y + 1e-9:
        raise ParameterError(f"NW.d: W_L of {size.wl} um brings N+Activ "
                             "within the NWell space of the template")
    layout = plan(size)
    poly_top = layout.gate_contact_y + R("Cnt.a") / 2 + R("Cnt.d")
    if poly_top + R("Gat.b") > t.PMOS_BOTTOM - R("Gat.c") + 1e-9:
        raise ParameterError(f"Gat.b: W_L of {size.wl} um leaves no GatPoly "
                             "space below the PMOS band")
    if nmos_top - R("Cnt.c") - _rail_clear() < R("Cnt.a") - 1e-9:
        raise ParameterError(f"M1.b: W_L of {size.wl} um leaves no room for "
                             "the NMOS drain contact clear of the VSS rail")

    a_right = layout.input_x + PIN_WIDTH / 2
    if layout.leg_x is not None:
        strap_right = layout.nmos_drain_x + STRAP_WIDTH / 2
        if strap_right - layout.leg_x < R("M1.a") - 1e-9:
            raise ParameterError(f"M1.b: L_L of {size.ll} um brings the NMOS "
                                 "drain strap within M1.b of the A pin, and "
                                 "a Y leg clear of A can't overlap it")
        _, contact_end = devices.contact_span(
            max(t.NMOS_BOTTOM + R("Cnt.c"), _rail_clear()),
            nmos_top - R("Cnt.c"))
        # the strap below the leg meets the A pin corner to corner, and
        # the kit's M1.b is measured Euclidean
        below = layout.gate_contact_y - PAD / 2 - contact_end - R("M1.c1")
        beside = layout.nmos_drain_x - STRAP_WIDTH / 2 - a_right
        if below < 0 or math.hypot(below, beside) < R("M1.b") - 1e-9:
            raise ParameterError(f"M1.b: W_L of {size.wl} um leaves the NMOS "
                                 "drain strap within M1.b of the A pin below "
                                 "the Y leg")
        next_strap = (layout.nmos_drain_x + size.ll + SHARED_STRIP
                      if size.l_fingers > 1
                      else layout.nmos_right - R("Cnt.c") - R("Cnt.a") / 2)
        if (next_strap - STRAP_WIDTH / 2 - layout.leg_x - STRAP_WIDTH
                < R("M1.b") - 1e-9):
            raise ParameterError(f"M1.b: L_L of {size.ll} um brings the Y "
                                 "leg within M1.b of the source strap "
                                 "beside it")
    if not cascode and (layout.p_drain_x - PIN_WIDTH / 2 - a_right
                        < R("M1.b") - 1e-9):
        raise ParameterError(f"M1.b: L_P of {size.lp} um brings the Y strap "
                             "within M1.b of the A pin")
    if cascode:
        p_top = t.PMOS_BOTTOM + size.wp / 2
        if p_top - R("Cnt.c") - _source_low() < R("Cnt.a") - 1e-9:
            raise ParameterError(f"M1.b: M_P fingers of {size.wp / 2} um "
                                 "leave no room for a source contact above "
                                 "the X bar")
        _, bar_top = _x_bar(size)
        if bar_top + R("M1.b") > t.VBC_Y - PAD / 2 + 1e-9:
            raise ParameterError(f"M1.b: M_C fingers of {size.wc / 2} um put "
                                 "the X bar within M1.b of the VBC pad")


# ------------------------------------------------------------------------------
# Drawn figures
# ------------------------------------------------------------------------------

def _strip(width, height, gate_sides):
    """Junction of one diffusion strip; gate_sides of its edges face gates."""
    perimeter = 2 * (width + height)
    return (width * height, perimeter, perimeter - gate_sides * height)


def drain_report(size, drive=1):
    check_stage(size, drive)
    p_finger = size.wp / 2
    p_drain = _strip(SHARED_STRIP, p_finger, 2)
    if size.source == CASCODE:
        c_finger = size.wc / 2
        y_parts = [_strip(SHARED_STRIP, c_finger, 2)]
        x_parts = [p_drain] + 2 * [_strip(END_STRIP, c_finger, 1)]
    else:
        y_parts = [p_drain]
        x_parts = []

    def total(parts):
        return Junction(*(round(drive * sum(part[i] for part in parts), 6)
                          for i in range(3)))
    return DrainReport(total(y_parts), total(x_parts))


def stage_width(size, drive=1):
    return drive * plan(size).width


# ------------------------------------------------------------------------------
# Stage builder
# ------------------------------------------------------------------------------

def _body(drawing, x0, size, input="A", output="Y", diode=True):
    """One x1 body: current source, M_L and M_D; returns A and Y x.

    A net named None is drawn as a plain wire with no pin or label. With
    diode False, M_D's gate is joined to M_L's instead of to Y, which makes
    the restorer's M_I."""
    layout = plan(size)
    input_wire = drawing.pin if input else drawing.rect
    output_wire = drawing.pin if output else drawing.rect
    cascode = size.source == CASCODE
    half = R("Cnt.a") / 2

    # NMOS: source, M_L, Y, M_L, source ..., M_D, end strip. The strips
    # alternate between VSS and Y; M_L's fingers share one gate line.
    fingers = size.l_fingers
    nmos = devices.folded(drawing, x0 + layout.nmos_left, t.NMOS_BOTTOM,
                          size.wl, nmos_lengths(size), last_width=size.wd)
    # M_L's gates end in a bar of the least width, low above the row, and
    # only a head around A's contact rises to the contact height. GatPoly of
    # A kept low stays clear of the ends of M_P's gates, whose VBP a wide
    # bar at the contact height would couple to A.
    gate_y = layout.gate_contact_y
    poly_top = gate_y + half + R("Cnt.d")
    bar_bottom = nmos.top + R("Gat.d")
    bar_top = bar_bottom + R("Gat.a")
    for index in range(fingers):
        devices.gate(drawing, nmos, index, bar_top)
    devices.gate(drawing, nmos, fingers, poly_top)
    drawing.rect("GatPoly", nmos.gates[0][0], bar_bottom,
                 nmos.gates[fingers - 1][1], bar_top)
    head = half + R("Cnt.d")
    drawing.rect("GatPoly", x0 + layout.input_x - head, gate_y - head,
                 x0 + layout.input_x + head, poly_top)
    high = nmos.top - R("Cnt.c")
    jog_bottom = gate_y - PAD / 2
    jog_top = gate_y + PAD / 2
    y_wire = drawing.pin if output else drawing.rect
    y_straps = []
    for index in range(fingers + 2):
        x = nmos.centre(index)
        bottom = nmos.last_bottom if index == fingers + 1 else nmos.bottom
        low = bottom + R("Cnt.c")
        if index % 2 == 0:
            devices.strap(drawing, x, low, high,
                          down_to=devices.vss_edge(), pin=True)
        elif index == 1 and layout.leg_x is not None:
            box, (_, end) = devices.strap(drawing, x, max(low, _rail_clear()),
                                          high, pin=bool(output))
            leg_x = x0 + layout.leg_x
            y_wire("Metal1", leg_x, end + R("M1.c1") - STRAP_WIDTH,
                   leg_x + STRAP_WIDTH, jog_top)
            y_straps.append((leg_x, leg_x + STRAP_WIDTH))
        else:
            devices.strap(drawing, x, max(low, _rail_clear()), high,
                          up_to=jog_top, pin=bool(output))
            y_straps.append((x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2))

    # input A on M_L's gate contact
    input_x = x0 + layout.input_x
    drawing.square("Cont", input_x, gate_y, R("Cnt.a"))
    input_wire("Metal1", input_x - PIN_WIDTH / 2, jog_bottom,
               input_x + PIN_WIDTH / 2, A_TOP)
    if input:
        drawing.label("Metal1", input, input_x, gate_y, devices.INPUT)

    # M_D gate on the Y jog, or on M_L's gate by a bar over the drain
    md_left, md_right = nmos.gates[fingers]
    output_x = x0 + layout.output_x
    jog_right = max([output_x + PIN_WIDTH / 2]
                    + [right for _, right in y_straps])
    if diode:
        md_contact_x = min(max(output_x, md_left + R("Cnt.d") + half),
                           md_right - R("Cnt.d") - half)
        drawing.square("Cont", md_contact_x, gate_y, R("Cnt.a"))
        jog_right = max(jog_right, md_contact_x + PAD / 2)
    else:
        drawing.rect("GatPoly", nmos.gates[0][1], bar_bottom, md_left,
                     bar_top)
    output_wire("Metal1", y_straps[0][0], jog_bottom, jog_right, jog_top)
    if output:
        drawing.label("Metal1", output, output_x, gate_y, devices.OUTPUT)

    # M_P: source, gate, drain, gate, source, gates on the VBP line
    pmos = devices.folded(drawing, x0 + layout.p_left, t.PMOS_BOTTOM,
                          size.wp / 2, (size.lp, size.lp))
    bar = devices.poly_bar(drawing, pmos.gates[0][0], pmos.gates[1][1],
                           t.VBP_Y)
    for index in (0, 1):
        devices.gate(drawing, pmos, index, bar[3])
    devices.line_contact(drawing, pmos.centre(1), t.VBP_Y)

    low = t.PMOS_BOTTOM + R("Cnt.c")
    high = pmos.top - R("Cnt.c")
    below_pad = t.VBP_Y - PAD / 2 - R("M1.b") - R("M1.c1")
    devices.strap(drawing, pmos.centre(0), low, high,
                  up_to=devices.vdd_edge(), pin=True)

    if not cascode:
        devices.strap(drawing, pmos.centre(2), low, high,
                      up_to=devices.vdd_edge(), pin=True)
        devices.strap(drawing, output_x, low, min(high, below_pad),
                      down_to=jog_bottom, pin=bool(output), width=PIN_WIDTH)
        return input_x, output_x

    # X: M_P drain down to a bar under M_P's right source strap
    x_low = _x_low()
    devices.strap(drawing, pmos.centre(1), low, min(high, below_pad),
                  down_to=x_low)
    devices.strap(drawing, pmos.centre(2), _source_low(), high,
                  up_to=devices.vdd_edge(), pin=True)

    # M_C: source X, gate, drain Y, gate, source X, gates on the VBC line
    cascode_device = devices.folded(drawing, x0 + layout.c_left,
                                    t.PMOS_BOTTOM, size.wc / 2,
                                    (size.lc, size.lc))
    bar = devices.poly_bar(drawing, cascode_device.gates[0][0],
                           cascode_device.gates[1][1], t.VBC_Y)
    for index in (0, 1):
        devices.gate(drawing, cascode_device, index, bar[3])
    devices.line_contact(drawing, cascode_device.centre(1), t.VBC_Y)

    c_high = cascode_device.top - R("Cnt.c")
    devices.strap(drawing, output_x, low, c_high, down_to=jog_bottom,
                  pin=bool(output), width=PIN_WIDTH)

    bar_bottom, bar_top = _x_bar(size)
    left_x = cascode_device.centre(0)
    right_x = cascode_device.centre(2)
    for x in (left_x, right_x):
        devices.strap(drawing, x, low, c_high, down_to=x_low, up_to=bar_top)
    drawing.rect("Metal1", left_x - STRAP_WIDTH / 2, bar_bottom,
                 right_x + STRAP_WIDTH / 2, bar_top)
    drawing.rect("Metal1", pmos.centre(1) - STRAP_WIDTH / 2, x_low,
                 left_x + STRAP_WIDTH / 2, x_low + STRAP_WIDTH)
    return input_x, output_x


def join(drawing, net, xs, y, port):
    """Metal2 bar with a Via1 on each x; a pin only if net is named."""
    half = R("V1.a") / 2 + R("M2.c1")
    for x in xs:
        drawing.square("Via1", x, y, R("V1.a"))
    width = max(R("M2.a"), R("V1.a") + 2 * R("M2.c"))
    wire = drawing.pin if net else drawing.rect
    wire("Metal2", xs[0] - half, y - width / 2, xs[-1] + half, y + width / 2)
    if net:
        drawing.label("Metal2", net, xs[0], y, port)


def stage(drawing, x0, size, drive=1, input="A", output="Y"):
    """Draw a stage of the given drive at x0; returns each body's A and Y x.

    A net named None is a plain wire, as in the bias replica or between
    the stages of a buffer."""
    check_stage(size, drive)
    pitch = plan(size).width
    pins = [_body(drawing, x0 + index * pitch, size, input, output)
            for index in range(drive)]
    if drive > 1:
        join(drawing, input, [a for a, _ in pins], plan(size).gate_contact_y,
             devices.INPUT)
        join(drawing, output, [y for _, y in pins], Y_BAR_Y, devices.OUTPUT)
    return pins


def csl_inv(name="csl_inv_x1", size=StageSize(), drive=1):
    check_stage(size, drive)
    drawing = Drawing(name)
    devices.frame(drawing, stage_width(size, drive))
    stage(drawing, 0, size, drive)
    return drawing.cell


def csl_buf(name="csl_buf_x2", size=StageSize(), drive=2):
    """An x1 stage into a stage of the given drive; Y = A."""
    check_stage(size, drive)
    drawing = Drawing(name)
    pitch = plan(size).width
    devices.frame(drawing, pitch + stage_width(size, drive))

    (_, inner), = stage(drawing, 0, size, input="A", output=None)
    bodies = [_body(drawing, (1 + index) * pitch, size, None, "Y")
              for index in range(drive)]

    # the inner net runs on Metal2 from the x1 output to every input below
    join(drawing, None, [inner] + [a for a, _ in bodies],
         plan(size).gate_contact_y, devices.INPUT)
    join(drawing, "Y", [y for _, y in bodies], Y_BAR_Y, devices.OUTPUT)
    return drawing.cell
