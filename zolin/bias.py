# ------------------------------------------------------------------------------
# zolin/bias.py    replica bias slice csl_bias_ref
# ------------------------------------------------------------------------------

from zolin import design, devices, resistors, rules, stages, taps
from zolin import template as t
from zolin.design import BIAS, REFERENCE
from zolin.devices import PAD, STRAP_WIDTH
from zolin.drawing import Drawing, snap, snap_up

R = rules.value

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

FINGER         = 0.50   # NMOS finger in the template's NMOS band
PAIR_FINGER    = BIAS["pair_finger"]
REF_FINGER     = BIAS["ref_finger"]
PAIR_FINGERS   = BIAS["pair_fingers"]
PAIR_LENGTH    = BIAS["pair_length"]
MIRROR_WIDTH   = BIAS["mirror_width"]
MIRROR_LENGTH  = BIAS["mirror_length"]
COPY_WIDTH     = BIAS["copy_width"]
COPY_LENGTH    = BIAS["copy_length"]
ROW_LENGTH     = BIAS["row_length"]
DIODE_WIDTH    = BIAS["diode_width"]
DIODE_LENGTH   = BIAS["diode_length"]
PULL_UP_WIDTH  = BIAS["pull_up_width"]
PULL_UP_LENGTH = BIAS["pull_up_length"]
KICK_LENGTH    = BIAS["kick_length"]
SENSE_LENGTH   = BIAS["sense_length"]
VBC_CAP_LENGTH = BIAS["vbc_cap_length"]
VBP_CAP_LENGTH = BIAS["vbp_cap_length"]

# Gates on NC from left to right: MT, MNC, MNV and MSN
ROW_LENGTHS = (ROW_LENGTH,) * 16 + (SENSE_LENGTH,) * 2
TAIL_DRAINS = (1, 3)
NC_DRAINS = (5, 7)
NC_GATES = (4, 7)
VBC_DRAINS = (9, 11, 13, 15)
SENSE_DRAIN = 17

# Divider of equal strips, five to a stack
STRIPS       = REFERENCE["divider_strips"]
STACK        = 5
TAP_AFTER    = design.tap_after(REFERENCE)
STRIP_LENGTH = REFERENCE["strip_length"]
STRIP_WIDTH  = REFERENCE["strip_width"]

# ------------------------------------------------------------------------------
# Routing levels
# ------------------------------------------------------------------------------
# Metal1 straps are vertical. Metal2 runs along the NMOS band at two heights
# and over the PMOS band at two more, and Metal3 risers join the levels.

LOW          = 0.545
GATE         = 0.99
LOW_STRAP    = 0.86     # top of a strap with a LOW via, for Metal1 area
VREF_Y       = 2.50     # on the V_REF link, between strips 7 and 8
NC_Y         = 4.00
RESISTOR_Y   = 1.60     # SalBlock 0.20 um clear of the NMOS gate bars
RISER_OFFSET = 0.55

# Substrate tie whose pSD meets the pSD.k area
TIE_WIDTH = 0.66

# Via pads: end caps along the wire, side enclosures across it
ALONG = R("V1.a") + 2 * R("V1.c1")
M1_ACROSS = R("V1.a") + 2 * R("V1.c")
ACROSS = R("M2.a")


# ------------------------------------------------------------------------------
# Small pieces
# ------------------------------------------------------------------------------

def _box(drawing, name, x, y, width, height):
    drawing.rect(name, x - width / 2, y - height / 2, x + width / 2,
                 y + height / 2)


def _via1(drawing, x, y):
    """Via1 from a vertical Metal1 strap to a horizontal Metal2 track."""
    drawing.square("Via1", x, y, R("V1.a"))
    _box(drawing, "Metal1", x, y, M1_ACROSS, ALONG)
    _box(drawing, "Metal2", x, y, ALONG, ACROSS)


def _via2(drawing, x, y):
    """Via2 from a horizontal Metal2 track to a vertical Metal3 riser."""
    drawing.square("Via2", x, y, R("V2.a"))
    _box(drawing, "Metal2", x, y, ALONG, ACROSS)
    _box(drawing, "Metal3", x, y, ACROSS, ALONG)


def _track(drawing, y, x0, x1):
    """Metal2 run between two via centres."""
    drawing.rect("Metal2", min(x0, x1) - ALONG / 2, y - ACROSS / 2,
                 max(x0, x1) + ALONG / 2, y + ACROSS / 2)


def _riser(drawing, x, y0, y1):
    """Metal3 from a Via2 at y0 to a Via2 at y1."""
    _via2(drawing, x, y0)
    _via2(drawing, x, y1)
    drawing.rect("Metal3", x - ACROSS / 2, y0 - ALONG / 2, x + ACROSS / 2,
                 y1 + ALONG / 2)


def _gate_y(width):
    return t.NMOS_BOTTOM + width + R("Cnt.e") + R("Cnt.a") / 2


def _nmos(drawing, left, width, lengths):
    """NMOS fingers with every gate on one poly bar above the band."""
    device = devices.folded(drawing, left, t.NMOS_BOTTOM, width, lengths)
    y = _gate_y(width)
    bar = devices.poly_bar(drawing, device.gates[0][0], device.gates[-1][1], y)
    for index in range(len(lengths)):
        devices.gate(drawing, device, index, bar[3])
    return device, y


def _gate_contact(drawing, device, index, y):
    x = snap((device.gates[index][0] + device.gates[index][1]) / 2)
    drawing.square("Cont", x, y, R("Cnt.a"))
    drawing.square("Metal1", x, y, PAD)
    return x


def _source(drawing, device, index):
    """NMOS strip on VSS, strapped down to the rail."""
    low = device.bottom + R("Cnt.c")
    high = device.top - R("Cnt.c")
    devices.strap(drawing, device.centre(index), low, high,
                  down_to=devices.vss_edge())


def _drain(drawing, device, index, up_to=None):
    """NMOS strip off VSS, its contacts clear of the rail."""
    low = max(device.bottom + R("Cnt.c"), stages._rail_clear())
    high = device.top - R("Cnt.c")
    devices.strap(drawing, device.centre(index), low, high, up_to=up_to)
    return device.centre(index)


def _pmos(drawing, left, width, length):
    return devices.folded(drawing, left, t.PMOS_BOTTOM, width, (length,))


def _pmos_source(drawing, device, index):
    low = device.bottom + R("Cnt.c")
    high = device.top - R("Cnt.c")
    devices.strap(drawing, device.centre(index), low, high,
                  up_to=devices.vdd_edge())


def _pmos_drain(drawing, device, index, down_to=None, up_to=None):
    low = device.bottom + R("Cnt.c")
    high = device.top - R("Cnt.c")
    devices.strap(drawing, device.centre(index), low, high, down_to=down_to,
                  up_to=up_to)
    return device.centre(index)


def _gate_to_line(drawing, device, line_y):
    """PMOS gate carried up to a bias line, as M_P and M_C are."""
    x0, x1 = device.gates[0]
    bar = devices.poly_bar(drawing, x0, x1, line_y)
    devices.gate(drawing, device, 0, bar[3])
    devices.line_contact(drawing, snap((x0 + x1) / 2), line_y)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def _stacks():
    """Width of one stack and the gap between stacks."""
    gap = snap_up(max(R("Sal.d") + R("Sal.c"), 2 * R("M1.b")))
    return 2 * resistors.HEAD + STRIP_LENGTH, gap


def _check_divider():
    if STRIPS % STACK:
        raise ValueError(f"a divider of {STRIPS} strips does not fill stacks "
                         f"of {STACK}")


def divider_width():
    stack_width, gap = _stacks()
    count = STRIPS // STACK
    return count * stack_width + (count - 1) * gap


def _divider(drawing, left):
    """Stacks of rppd strips, alternately descending and ascending.

    Returns the VDD and VSS Metal1 ends, the x of the V_REF link and the
    right edge."""
    _check_divider()
    pitch = resistors.least_pitch(STRIP_WIDTH)
    stack_width, gap = _stacks()
    chains = []
    x = left
    for index in range(STRIPS // STACK):
        chains.append(resistors.chain(drawing, x, RESISTOR_Y, STACK,
                                      STRIP_LENGTH, STRIP_WIDTH, pitch=pitch,
                                      descending=index % 2 == 0))
        x += stack_width + gap

    # an odd stack ends on the far side of where it began
    for first, second in zip(chains, chains[1:]):
        a, b = first.last, second.first
        drawing.rect("Metal1", a[0], min(a[1], b[1]), b[2], max(a[3], b[3]))

    # V_REF is the link after strip TAP_AFTER, which must fall in an
    # ascending stack for the link side below to hold
    stack, strip = divmod(TAP_AFTER, STACK)
    if stack % 2 == 0 or strip == 0:
        raise ValueError(f"V_REF after strip {TAP_AFTER} falls on no link "
                         "of an ascending stack")
    side_right = (strip - 1) % 2 == 0
    chain_left = left + stack * (stack_width + gap)
    inset = R("Cnt.d") + R("Cnt.a") / 2
    x_ref = snap(chain_left + stack_width - inset if side_right
                 else chain_left + inset)
    return chains[0].first, x_ref, chains[-1].last, x - gap


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def csl_bias_ref(name="csl_bias_ref"):
    drawing = Drawing(name)
    space = R("Act.b")

    # replica x1 stage, its input on VSS
    size = stages.StageSize()
    (a_x, ro_x), = stages.stage(drawing, 0, size, input=None,
                                  output=None)
    replica = stages.plan(size)

    # A joined to M_L's source strap
    source_x = snap(replica.nmos_left + R("Cnt.c") + R("Cnt.a") / 2)
    drawing.rect("Metal1", source_x - STRAP_WIDTH / 2, 0.6, a_x, 1.0)
    _via1(drawing, ro_x, GATE)

    # MN1 (RO, drains D1) and MN2 (VREF, drains VBP) on a TAIL source
    lengths = (PAIR_LENGTH,) * PAIR_FINGERS
    mn1_left = snap_up(replica.width + R("Act.b") / 2)
    mn1, mn1_y = _nmos(drawing, mn1_left, PAIR_FINGER, lengths)
    mn2, mn2_y = _nmos(drawing, mn1.right + space, REF_FINGER, lengths)
    tail_x = []
    for device in (mn1, mn2):
        for index in (0, 2, 4):
            tail_x.append(_drain(drawing, device, index, up_to=LOW_STRAP))
    d1_x = [_drain(drawing, mn1, index, up_to=GATE) for index in (1, 3)]
    vbp_x = [_drain(drawing, mn2, index, up_to=GATE) for index in (1, 3)]

    # MN1's gate bar sits lower, so its via is raised to the RO run
    ro_gate = _gate_contact(drawing, mn1, 0, mn1_y)
    _via1(drawing, ro_gate, GATE)
    _track(drawing, GATE, ro_x, ro_gate)
    for x in d1_x + vbp_x:
        _via1(drawing, x, GATE)
    _track(drawing, GATE, d1_x[0], d1_x[1])
    _track(drawing, GATE, vbp_x[0], vbp_x[1])

    vref_gate = _gate_contact(drawing, mn2, PAIR_FINGERS - 1, mn2_y)
    _via1(drawing, vref_gate, mn2_y)
    vref_riser = snap(vref_gate + RISER_OFFSET)
    _track(drawing, mn2_y, vref_gate, vref_riser)
    _riser(drawing, vref_riser, mn2_y, VREF_Y)

    # substrate tie between the pair and the NC row
    tie_left = mn2.right + space + R("pSD.c1")
    tie_right = tie_left + TIE_WIDTH
    taps.substrate_tie(drawing, tie_left, tie_right)

    # NC row: MT, MNC, MNV and MSN
    row, row_y = _nmos(drawing, tie_right + R("pSD.c1") + space, FINGER,
                       ROW_LENGTHS)
    for index in range(len(row.strips)):
        if index % 2 == 0:
            _source(drawing, row, index)
    for index in TAIL_DRAINS:
        tail_x.append(_drain(drawing, row, index, up_to=LOW_STRAP))
    for x in tail_x:
        _via1(drawing, x, LOW)
    _track(drawing, LOW, tail_x[0], tail_x[-1])

    nc_pads = [_gate_contact(drawing, row, index, row_y) for index in NC_GATES]
    for pad, index in zip(nc_pads, NC_DRAINS):
        x = _drain(drawing, row, index, up_to=row_y + STRAP_WIDTH / 2)
        drawing.rect("Metal1", min(pad - PAD / 2, x - STRAP_WIDTH / 2),
                     row_y - STRAP_WIDTH / 2,
                     max(pad + PAD / 2, x + STRAP_WIDTH / 2),
                     row_y + STRAP_WIDTH / 2)
    _via1(drawing, nc_pads[0], row_y)
    nc_riser = snap(nc_pads[0] - RISER_OFFSET)
    _track(drawing, row_y, nc_riser, nc_pads[0])
    _riser(drawing, nc_riser, row_y, NC_Y)

    vbc_x = [_drain(drawing, row, index, up_to=LOW_STRAP)
             for index in VBC_DRAINS]
    for x in vbc_x:
        _via1(drawing, x, LOW)
    _track(drawing, LOW, vbc_x[0], vbc_x[-1])
    vbc_riser = snap((vbc_x[1] + vbc_x[2]) / 2)
    _riser(drawing, vbc_riser, LOW, t.VBC_Y)

    sense_x = _drain(drawing, row, SENSE_DRAIN, up_to=GATE)
    _via1(drawing, sense_x, GATE)

    # MSK: gate S, drain VBP
    kick, kick_y = _nmos(drawing, row.right + space, FINGER, (KICK_LENGTH,))
    _source(drawing, kick, 0)
    kick_drain = _drain(drawing, kick, 1, up_to=LOW_STRAP)
    _via1(drawing, kick_drain, LOW)
    kick_riser = snap(kick_drain - RISER_OFFSET)
    _track(drawing, LOW, kick_riser, kick_drain)
    _riser(drawing, kick_riser, LOW, t.VBP_Y)
    kick_gate = _gate_contact(drawing, kick, 0, kick_y)
    _via1(drawing, kick_gate, kick_y)

    # MP1 (D1 diode) over MN1's right drain, MP2 (VBP) over MN2's left one
    mirror_top = t.PMOS_BOTTOM + MIRROR_WIDTH
    end = devices.END_STRIP
    mp1 = _pmos(drawing, snap(d1_x[1] + R("Cnt.c") + R("Cnt.a") / 2 - 2 * end
                              - MIRROR_LENGTH), MIRROR_WIDTH, MIRROR_LENGTH)
    mp2 = _pmos(drawing, snap(vbp_x[0] - R("Cnt.c") - R("Cnt.a") / 2),
                MIRROR_WIDTH, MIRROR_LENGTH)
    _pmos_source(drawing, mp1, 0)
    _pmos_source(drawing, mp2, 1)
    bar_y = mirror_top + R("Cnt.e") + R("Cnt.a") / 2
    bar = devices.poly_bar(drawing, mp1.gates[0][0], mp2.gates[0][1], bar_y)
    devices.gate(drawing, mp1, 0, bar[3])
    devices.gate(drawing, mp2, 0, bar[3])
    drawing.square("Cont", d1_x[1], bar_y, R("Cnt.a"))
    drawing.square("Metal1", d1_x[1], bar_y, PAD)
    _pmos_drain(drawing, mp1, 1, down_to=GATE, up_to=bar_y)
    _pmos_drain(drawing, mp2, 0, down_to=GATE, up_to=t.VBP_Y)
    drawing.square("Via1", vbp_x[0], t.VBP_Y, R("V1.a"))
    _box(drawing, "Metal1", vbp_x[0], t.VBP_Y, M1_ACROSS, ALONG)

    # divider over the NC row; its VSS end comes down right of MSK
    kick_clear = kick.right + R("M1.b") + STRAP_WIDTH + M1_ACROSS / 2
    left = max(mp2.right + 2 * R("Sal.c"),
               kick_clear + R("Cnt.d") + R("Cnt.a") / 2 - divider_width())
    vdd_end, vref_end, vss_end, divider_right = _divider(drawing,
                                                         snap_up(left))
    drawing.rect("Metal1", vdd_end[0], vdd_end[1], vdd_end[2],
                 devices.vdd_edge())
    _via1(drawing, vref_end, VREF_Y)
    _track(drawing, VREF_Y, vref_riser, vref_end)

    # PMOS devices right of the divider
    x = snap_up(max(divider_right + 2 * R("Sal.c"), kick.right + space))
    tie2_left = x
    tie2_right = x + TIE_WIDTH
    taps.substrate_tie(drawing, tie2_left, tie2_right)
    drawing.rect("Metal1", vss_end[0], t.VSS_Y, vss_end[2], vss_end[3])

    mpc = _pmos(drawing, x, COPY_WIDTH, COPY_LENGTH)
    _pmos_source(drawing, mpc, 0)
    nc_x = _pmos_drain(drawing, mpc, 1)
    _gate_to_line(drawing, mpc, t.VBP_Y)
    _via1(drawing, nc_x, NC_Y)
    _track(drawing, NC_Y, nc_riser, nc_x)

    # MPV: diode on VBC, its gate contact over the drain strip, clear of
    # the VDD strap that a contact over so short a gate would crowd
    mpv = _pmos(drawing, mpc.right + space, DIODE_WIDTH, DIODE_LENGTH)
    _pmos_source(drawing, mpv, 0)
    vbc_drain = _pmos_drain(drawing, mpv, 1, up_to=t.VBC_Y)
    diode_y = mpv.top + R("Cnt.e") + R("Cnt.a") / 2
    devices.poly_bar(drawing, mpv.gates[0][0],
                     vbc_drain + R("Cnt.a") / 2 + R("Cnt.d"), diode_y)
    devices.gate(drawing, mpv, 0, diode_y)
    drawing.square("Cont", vbc_drain, diode_y, R("Cnt.a"))
    drawing.square("Via1", vbc_drain, t.VBC_Y, R("V1.a"))
    _box(drawing, "Metal1", vbc_drain, t.VBC_Y, M1_ACROSS, ALONG)

    vbc_top = t.VBC_Y - R("Cnt.a") / 2 - R("Cnt.e")
    mcc = taps.capacitor(drawing, mpv.right + space, vbc_top, VBC_CAP_LENGTH,
                         t.VBC_Y)
    mcp = taps.capacitor(drawing, mcc.right + space, t.PMOS_TOP,
                         VBP_CAP_LENGTH, t.VBP_Y)

    # MSP: gate on VSS through a tab below the band, drain S
    msp = _pmos(drawing, mcp.right + space, PULL_UP_WIDTH, PULL_UP_LENGTH)
    _pmos_source(drawing, msp, 0)
    s_x = _pmos_drain(drawing, msp, 1, down_to=GATE)
    _via1(drawing, s_x, GATE)
    _track(drawing, GATE, sense_x, s_x)
    devices.gate(drawing, msp, 0, msp.top + R("Gat.c"))
    tab_x = snap(msp.gates[0][0] + R("Cnt.a") / 2 + R("Cnt.d") + 0.2)
    tab_y = t.PMOS_BOTTOM - R("Cnt.e") - R("Cnt.a") / 2
    devices.poly_bar(drawing, tab_x - R("Cnt.a") / 2 - R("Cnt.d"),
                     tab_x + R("Cnt.a") / 2 + R("Cnt.d"), tab_y)
    drawing.rect("GatPoly", tab_x - R("Cnt.a") / 2 - R("Cnt.d"), tab_y,
                 tab_x + R("Cnt.a") / 2 + R("Cnt.d"), t.PMOS_BOTTOM)
    drawing.square("Cont", tab_x, tab_y, R("Cnt.a"))
    drawing.rect("Metal1", tab_x - PAD / 2, t.VSS_Y, tab_x + PAD / 2,
                 tab_y + PAD / 2)

    width = stages._round_up_sites(msp.right + snap_up(R("Act.b") / 2))
    devices.frame(drawing, width)
    taps.nwell_tie(drawing, width)
    return drawing.cell
