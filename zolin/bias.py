# ------------------------------------------------------------------------------
# zolin/bias.py    replica bias slice csl_bias_ref
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from zolin import design, devices, resistors, rules, stages, taps
from zolin import template as t
from zolin.design import BIAS, REFERENCE, START_UP
from zolin.devices import END_STRIP, PAD, SHARED_STRIP, STRAP_WIDTH
from zolin.drawing import Drawing, snap, snap_up

R = rules.value

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

FINGER           = 0.50   # NMOS finger in the template's NMOS band
PAIR_FINGER      = BIAS["pair_finger"]
REF_FINGER       = BIAS["ref_finger"]
PAIR_FINGERS     = BIAS["pair_fingers"]
PAIR_LENGTH      = BIAS["pair_length"]
MIRROR_WIDTH     = BIAS["mirror_width"]
MIRROR_LENGTH    = BIAS["mirror_length"]
ROW_LENGTH       = BIAS["row_length"]
TAIL_FINGERS     = BIAS["tail_fingers"]
NC_FINGERS       = BIAS["nc_fingers"]
SINK_FINGERS     = BIAS["sink_fingers"]
REFERENCE_LENGTH = BIAS["reference_length"]
COPY_WIDTH       = BIAS["copy_width"]
COPY_LENGTH      = BIAS["copy_length"]
DIODE_WIDTH      = BIAS["diode_width"]
DIODE_LENGTH     = BIAS["diode_length"]
DIODE_FINGERS    = BIAS["diode_fingers"]
VBC_CAP_LENGTH   = BIAS["vbc_cap_length"]
VBP_CAP_LENGTH   = BIAS["vbp_cap_length"]

# Divider of equal strips, five to a stack
STRIPS       = REFERENCE["divider_strips"]
STACK        = 5
TAP_AFTER    = design.tap_after(REFERENCE)
STRIP_LENGTH = REFERENCE["strip_length"]
STRIP_WIDTH  = REFERENCE["strip_width"]

# ------------------------------------------------------------------------------
# Routing levels
# ------------------------------------------------------------------------------
# Metal1 straps are vertical. Metal2 runs along the NMOS band at two
# heights and over the PMOS band on one track for each net that crosses
# blocks, and Metal3 risers join the levels.

LOW          = 0.545
GATE         = 0.99
LOW_STRAP    = 0.86     # top of a strap with a LOW via, for Metal1 area
BETWEEN      = 1.13     # gate contact shared by an NMOS and a PMOS above it
VREF_Y       = 2.50     # on the V_REF link, between strips 7 and 8
QR_Y         = 3.00
NC_Y         = 4.00
RO_Y         = 1.55     # RO from the replica to the comparators
TAP19_Y      = 2.00     # divider link after strip 6, 19/25 VDD
TAP17_Y      = 3.50     # divider link after strip 8, 17/25 VDD
DOWN_Y       = 4.72     # gate of the VBP pull-down, at MDC's contact
UP_Y         = 4.60     # gate of the VBP pull-up
RESISTOR_Y   = 1.60     # SalBlock 0.20 um clear of the NMOS gate bars
RISER_OFFSET = 0.55

# Substrate tie whose pSD meets the pSD.k area
TIE_WIDTH = 0.66

# Via pads: end caps along the wire, side enclosures across it
ALONG = R("V1.a") + 2 * R("V1.c1")
M1_ACROSS = R("V1.a") + 2 * R("V1.c")
ACROSS = R("M2.a")

SPACE = R("Act.b")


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
    drawing.rect("Metal3", x - ACROSS / 2, min(y0, y1) - ALONG / 2,
                 x + ACROSS / 2, max(y0, y1) + ALONG / 2)


def _lift(drawing, x, y0, y1, offset=RISER_OFFSET):
    """Via1 at (x, y0), a Metal2 stub and a riser up to a track at y1."""
    _via1(drawing, x, y0)
    riser = snap(x + offset)
    _track(drawing, y0, x, riser)
    _riser(drawing, riser, y0, y1)
    return riser


def _wire(drawing, x0, y0, x1, y1, width=M1_ACROSS):
    """Metal1 from point to point, straight in x or in y."""
    half = width / 2
    drawing.rect("Metal1", min(x0, x1) - half, min(y0, y1) - half,
                 max(x0, x1) + half, max(y0, y1) + half)


def _gate_y(width, bottom=t.NMOS_BOTTOM):
    return bottom + width + R("Cnt.e") + R("Cnt.a") / 2


def _gate_contact(drawing, x, y):
    drawing.square("Cont", x, y, R("Cnt.a"))
    drawing.square("Metal1", x, y, PAD)
    return x


def _centre(device, index):
    return snap((device.gates[index][0] + device.gates[index][1]) / 2)


def _probe(width, lengths):
    """Strips and gates of a folded device at x = 0, drawn nowhere."""
    return devices.folded(Drawing("probe"), 0, 0, width, lengths)


# ------------------------------------------------------------------------------
# Devices in the bands
# ------------------------------------------------------------------------------

def _nmos(drawing, left, width, lengths, bar=True, bottom=t.NMOS_BOTTOM):
    """NMOS fingers, every gate on one poly bar above the band if bar."""
    device = devices.folded(drawing, left, bottom, width, lengths)
    y = _gate_y(width, bottom)
    if bar:
        top = devices.poly_bar(drawing, device.gates[0][0],
                               device.gates[-1][1], y)[3]
        for index in range(len(lengths)):
            devices.gate(drawing, device, index, top)
    return device, y


def _source(drawing, device, index):
    """NMOS strip on VSS, strapped down to the rail."""
    devices.strap(drawing, device.centre(index), device.bottom + R("Cnt.c"),
                  device.top - R("Cnt.c"), down_to=devices.vss_edge())


def _drain(drawing, device, index, up_to=None):
    """NMOS strip off VSS, its contacts clear of the rail."""
    low = max(device.bottom + R("Cnt.c"), stages._rail_clear())
    devices.strap(drawing, device.centre(index), low,
                  device.top - R("Cnt.c"), up_to=up_to)
    return device.centre(index)


def _pmos(drawing, left, width, lengths):
    return devices.folded(drawing, left, t.PMOS_BOTTOM, width, lengths)


def _pmos_source(drawing, device, index):
    devices.strap(drawing, device.centre(index), device.bottom + R("Cnt.c"),
                  device.top - R("Cnt.c"), up_to=devices.vdd_edge())


def _pmos_drain(drawing, device, index, down_to=None, up_to=None):
    devices.strap(drawing, device.centre(index), device.bottom + R("Cnt.c"),
                  device.top - R("Cnt.c"), down_to=down_to, up_to=up_to)
    return device.centre(index)


def _top_contact(drawing, device, index, x=None):
    """PMOS gate carried up to a contact just above its Activ."""
    y = device.top + R("Cnt.e") + R("Cnt.a") / 2
    x = _centre(device, index) if x is None else x
    x0, x1 = device.gates[index]
    if x1 - x0 < R("Cnt.a") + 2 * R("Cnt.d") - 1e-9:
        half = R("Cnt.a") / 2 + R("Cnt.d")
        drawing.rect("GatPoly", x - half, y - half, x + half, y + half)
    devices.gate(drawing, device, index, y + R("Cnt.a") / 2 + R("Cnt.d"))
    return _gate_contact(drawing, x, y), y


def _gate_to_line(drawing, device, index, line_y):
    """PMOS gate carried up to a bias line, as M_P and M_C are."""
    x0, x1 = device.gates[index]
    bar = devices.poly_bar(drawing, x0, x1, line_y)
    devices.gate(drawing, device, index, bar[3])
    devices.line_contact(drawing, snap((x0 + x1) / 2), line_y)


def _column(drawing, x, nmos, pmos, up_to=None):
    """An NMOS strip and the PMOS strip above it on one Metal1 strap."""
    low = max(nmos.bottom + R("Cnt.c"), stages._rail_clear())
    _, (_, n_end) = devices.strap(drawing, x, low, nmos.top - R("Cnt.c"))
    _, (p_start, _) = devices.strap(drawing, x, pmos.bottom + R("Cnt.c"),
                                    pmos.top - R("Cnt.c"), up_to=up_to)
    drawing.rect("Metal1", x - STRAP_WIDTH / 2, n_end, x + STRAP_WIDTH / 2,
                 p_start)


def _shared_gate(drawing, nmos, pmos, n_index, p_index):
    """One poly from an NMOS gate to the PMOS gate above it, contacted
    between the bands; the PMOS gate lies within the NMOS gate's span."""
    n0, n1 = nmos.gates[n_index]
    p0, p1 = pmos.gates[p_index]
    drawing.rect("GatPoly", n0, nmos.bottom - R("Gat.c"), n1,
                 BETWEEN + R("Cnt.a") / 2 + R("Cnt.d"))
    drawing.rect("GatPoly", p0, BETWEEN, p1, pmos.top + R("Gat.c"))
    x = snap(max(n0 + R("Cnt.d") + R("Cnt.a") / 2,
                 min((p0 + p1) / 2, n1 - R("Cnt.d") - R("Cnt.a") / 2)))
    return _gate_contact(drawing, x, BETWEEN)


# ------------------------------------------------------------------------------
# Replica
# ------------------------------------------------------------------------------

def replica(drawing):
    """x1 stage with its input on VSS; returns RO's x and the width."""
    size = stages.StageSize()
    (a_x, ro_x), = stages.stage(drawing, 0, size, input=None, output=None)
    layout = stages.plan(size)

    # A joined to M_L's source strap
    source_x = snap(layout.nmos_left + R("Cnt.c") + R("Cnt.a") / 2)
    drawing.rect("Metal1", source_x - STRAP_WIDTH / 2, 0.6, a_x, 1.0)
    _via1(drawing, ro_x, GATE)
    return ro_x, layout.width


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Amplifier:
    tail_x: tuple       # TAIL straps of the pair, for the LOW run
    vref_riser: float   # x of the riser from MN2's gate to VREF_Y
    right: float        # of the NMOS band
    nc_bar: tuple       # MT's gate bar, which NC reaches from the right
    free: tuple         # PMOS band left and right of MP1 and MP2


def mirror_left(pair_left):
    """Left edge of MP1, centred on MN1's last drain."""
    pair = _probe(PAIR_FINGER, (PAIR_LENGTH,) * PAIR_FINGERS)
    mirror = _probe(MIRROR_WIDTH, (MIRROR_LENGTH,) * 2)
    return snap(pair_left + pair.centre(PAIR_FINGERS - 1) - mirror.centre(1))


def amplifier(drawing, left, ro_x):
    """MN1 on RO and MN2 on V_REF over a TAIL source, the mirror MP1 and MP2
    above them, and the tail MT right of a substrate tie."""
    lengths = (PAIR_LENGTH,) * PAIR_FINGERS
    mn1, mn1_y = _nmos(drawing, left, PAIR_FINGER, lengths)
    mn2, mn2_y = _nmos(drawing, mn1.right + SPACE, REF_FINGER, lengths)
    tail_x, d1_x, vbp_x = [], [], []
    for device, drains in ((mn1, d1_x), (mn2, vbp_x)):
        for index in range(PAIR_FINGERS + 1):
            if index % 2 == 0:
                tail_x.append(_drain(drawing, device, index, up_to=LOW_STRAP))
            else:
                drains.append(_drain(drawing, device, index, up_to=GATE))

    # RO on MN1's first gate; its bar sits lower, so the via is raised
    ro_gate = _gate_contact(drawing, _centre(mn1, 0), mn1_y)
    _via1(drawing, ro_gate, GATE)
    _track(drawing, GATE, ro_x, ro_gate)
    for x in d1_x + vbp_x:
        _via1(drawing, x, GATE)
    _track(drawing, GATE, d1_x[0], d1_x[-1])
    _track(drawing, GATE, vbp_x[0], vbp_x[-1])

    # V_REF on MN2's last gate, lifted to its track
    vref_gate = _gate_contact(drawing, _centre(mn2, PAIR_FINGERS - 1), mn2_y)
    vref_riser = _lift(drawing, vref_gate, mn2_y, VREF_Y)

    # MP1 (D1 diode) over MN1's last drain, MP2 (VBP) over MN2's first
    mirror_lengths = (MIRROR_LENGTH,) * 2
    mp1 = _pmos(drawing, mirror_left(left), MIRROR_WIDTH, mirror_lengths)
    mp2 = _pmos(drawing, snap(vbp_x[0] - mp1.centre(1) + mp1.left),
                MIRROR_WIDTH, mirror_lengths)
    if mp2.left - mp1.right < SPACE - 1e-9:
        raise ValueError("Act.b: MP1 and MP2 overlap over the pair")
    for device in (mp1, mp2):
        _pmos_source(drawing, device, 0)
        _pmos_source(drawing, device, 2)
    bar_y = mp1.top + R("Cnt.e") + R("Cnt.a") / 2
    bar = devices.poly_bar(drawing, mp1.gates[0][0], mp2.gates[1][1], bar_y)
    for device in (mp1, mp2):
        for index in (0, 1):
            devices.gate(drawing, device, index, bar[3])
    drawing.square("Cont", d1_x[-1], bar_y, R("Cnt.a"))
    drawing.square("Metal1", d1_x[-1], bar_y, PAD)
    _pmos_drain(drawing, mp1, 1, down_to=GATE, up_to=bar_y)
    _pmos_drain(drawing, mp2, 1, down_to=GATE, up_to=t.VBP_Y)
    drawing.square("Via1", vbp_x[0], t.VBP_Y, R("V1.a"))
    _box(drawing, "Metal1", vbp_x[0], t.VBP_Y, M1_ACROSS, ALONG)

    # tail MT on NC, past a substrate tie
    tie_left = mn2.right + SPACE + R("pSD.c1")
    ties(drawing, [tie_left])
    mt, mt_y = _nmos(drawing, tie_left + TIE_WIDTH + R("pSD.c1") + SPACE,
                     FINGER, (ROW_LENGTH,) * TAIL_FINGERS)
    for index in range(TAIL_FINGERS + 1):
        if index % 2 == 0:
            _source(drawing, mt, index)
        else:
            tail_x.append(_drain(drawing, mt, index, up_to=LOW_STRAP))
    for x in tail_x:
        _via1(drawing, x, LOW)
    _track(drawing, LOW, tail_x[0], tail_x[-1])

    half = R("Cnt.a") / 2 + R("Cnt.d")
    return Amplifier(tuple(tail_x), vref_riser, mt.right,
                     (mt.gates[0][0], mt_y - half, mt.gates[-1][1],
                      mt_y + half),
                     ((mp1.left, mp2.right)))


# ------------------------------------------------------------------------------
# Tail and VBC reference
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Reference:
    nc_riser: float     # x of the riser from the NC bar to NC_Y
    nc_x: float         # MPC's NC strap on NC_Y
    qr_x: float         # QR strap on QR_Y
    vref_riser: float   # riser from MNR's gate to VREF_Y
    sources: tuple      # VSS strips of the first row, where the divider drops
    right: float        # of the NMOS band
    p_left: float       # leftmost PMOS of the block (MPC)


def reference(drawing, left, mt_bar):
    """MNC and MNV on NC, MNR on V_REF into MPR, MPC copying into NC, and
    the VBC diode MPV; MNV is split by a substrate tie for LU.b."""
    first = NC_FINGERS + SINK_FINGERS // 2
    second = SINK_FINGERS - SINK_FINGERS // 2
    row1, row_y = _nmos(drawing, left, FINGER, (ROW_LENGTH,) * first,
                        bar=False)
    tie1 = row1.right + SPACE + R("pSD.c1")
    ties(drawing, [tie1])
    row2, _ = _nmos(drawing, tie1 + TIE_WIDTH + R("pSD.c1") + SPACE, FINGER,
                    (ROW_LENGTH,) * second, bar=False)

    # one NC bar from MT across both rows
    bar = devices.poly_bar(drawing, mt_bar[0], row2.gates[-1][1], row_y)
    for row in (row1, row2):
        for index in range(len(row.gates)):
            devices.gate(drawing, row, index, bar[3])

    # MNC drains to NC pads on the bar, MNV drains on LOW to VBC
    vbc_x = []
    for row, start in ((row1, 0), (row2, first)):
        for index in range(len(row.strips)):
            if index % 2 == 0:
                _source(drawing, row, index)
                continue
            if start + index < NC_FINGERS:
                x = _drain(drawing, row, index, up_to=row_y + STRAP_WIDTH / 2)
                pad = _gate_contact(drawing, _centre(row, index - 1), row_y)
                drawing.rect("Metal1", pad - PAD / 2, row_y - STRAP_WIDTH / 2,
                             x + STRAP_WIDTH / 2, row_y + STRAP_WIDTH / 2)
                nc_pad = pad
            else:
                vbc_x.append(_drain(drawing, row, index, up_to=LOW_STRAP))
    for x in vbc_x:
        _via1(drawing, x, LOW)
    _track(drawing, LOW, vbc_x[0], vbc_x[-1])
    _riser(drawing, snap((vbc_x[0] + vbc_x[1]) / 2), LOW, t.VBC_Y)
    nc_riser = _lift(drawing, nc_pad, row_y, NC_Y, offset=-RISER_OFFSET)

    # MNR past a second tie, its drain strap rising into MPR
    tie2 = row2.right + SPACE + R("pSD.c1")
    ties(drawing, [tie2])
    mnr, mnr_y = _nmos(drawing, tie2 + TIE_WIDTH + R("pSD.c1") + SPACE,
                       FINGER, (REFERENCE_LENGTH,))
    _source(drawing, mnr, 0)
    qr_x = mnr.centre(1)
    vref_gate = _gate_contact(drawing, snap(mnr.gates[0][0] + 1.0), mnr_y)
    vref_riser = _lift(drawing, vref_gate, mnr_y, VREF_Y)

    # MPR and MPC on one QR bar; MPR's drain right over MNR's
    mpr = _pmos(drawing, snap(mnr.right - 2 * END_STRIP - COPY_LENGTH),
                COPY_WIDTH, (COPY_LENGTH,))
    mpc = _pmos(drawing, snap(mpr.left - SPACE - 2 * END_STRIP
                              - SHARED_STRIP - 2 * COPY_LENGTH),
                COPY_WIDTH, (COPY_LENGTH,) * 2)
    bar_y = mpr.top + R("Cnt.e") + R("Cnt.a") / 2
    head = R("Cnt.a") / 2 + R("Cnt.d")
    qr_bar = devices.poly_bar(drawing, mpc.gates[0][0], qr_x + head, bar_y)
    for device in (mpc, mpr):
        for index in range(len(device.gates)):
            devices.gate(drawing, device, index, qr_bar[3])
    _pmos_source(drawing, mpr, 0)
    _pmos_source(drawing, mpc, 0)
    _pmos_source(drawing, mpc, 2)
    nc_x = _pmos_drain(drawing, mpc, 1, up_to=NC_Y)
    _via1(drawing, nc_x, NC_Y)
    devices.strap(drawing, qr_x, max(mnr.bottom + R("Cnt.c"),
                                     stages._rail_clear()),
                  mnr.top - R("Cnt.c"), up_to=bar_y)
    devices.strap(drawing, qr_x, mpr.bottom + R("Cnt.c"),
                  mpr.top - R("Cnt.c"), up_to=bar_y)
    _gate_contact(drawing, qr_x, bar_y)
    _via1(drawing, qr_x, QR_Y)

    tie3 = mnr.right + SPACE + R("pSD.c1")
    ties(drawing, [tie3])
    sources = tuple(row1.centre(index) for index in range(0, first + 1, 2))
    return Reference(nc_riser, nc_x, qr_x, vref_riser, sources,
                     tie3 + TIE_WIDTH + R("pSD.c1"), mpc.left)


def vbc_diode(drawing, left):
    """MPV, fingers on VBC and VDD strips, its gate contact over a VBC
    strip so the diode needs no strap of its own."""
    mpv = _pmos(drawing, left, DIODE_WIDTH, (DIODE_LENGTH,) * DIODE_FINGERS)
    diode_y = mpv.top + R("Cnt.e") + R("Cnt.a") / 2
    bar = devices.poly_bar(drawing, mpv.gates[0][0], mpv.gates[-1][1],
                           diode_y)
    for index in range(DIODE_FINGERS):
        devices.gate(drawing, mpv, index, bar[3])
    for index in range(len(mpv.strips)):
        if index % 2 == 0:
            _pmos_source(drawing, mpv, index)
            continue
        x = _pmos_drain(drawing, mpv, index, up_to=t.VBC_Y)
        drawing.square("Via1", x, t.VBC_Y, R("V1.a"))
        _box(drawing, "Metal1", x, t.VBC_Y, M1_ACROSS, ALONG)
        if index == 1:
            drawing.square("Cont", x, diode_y, R("Cnt.a"))
    return mpv.right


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


def vss_end_x(left):
    """x of the VSS contact column of a divider whose left edge is left."""
    return snap(left + divider_width() - R("Cnt.d") - R("Cnt.a") / 2)


def divider(drawing, left):
    """Stacks of rppd strips, alternately descending and ascending, from
    VDD to VSS; the VSS end drops straight down onto an NMOS source strap,
    which the caller puts below it.

    Returns {strips above a link: its x} of V_REF and the comparators'
    taps, and the right edge."""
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

    # V_REF is the link after strip TAP_AFTER, and the comparators' taps
    # the links one strip either side; each must fall in an ascending stack
    # for the link side below to hold
    links = {}
    for after, y in zip(design.divider_links(REFERENCE, STACK),
                        (TAP19_Y, VREF_Y, TAP17_Y)):
        stack, strip = divmod(after, STACK)
        side_right = (strip - 1) % 2 == 0
        chain_left = left + stack * (stack_width + gap)
        inset = R("Cnt.d") + R("Cnt.a") / 2
        links[after] = snap(chain_left + stack_width - inset if side_right
                            else chain_left + inset)
        _via1(drawing, links[after], y)

    vdd_end, vss_end = chains[0].first, chains[-1].last
    drawing.rect("Metal1", vdd_end[0], vdd_end[1], vdd_end[2],
                 devices.vdd_edge())
    drop = vss_end_x(left)
    drawing.rect("Metal1", drop - STRAP_WIDTH / 2, 0.5, drop + STRAP_WIDTH / 2,
                 vss_end[3])
    return links, x - gap


# ------------------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------------------

def vbp_cap_width():
    return 2 * END_STRIP + VBP_CAP_LENGTH


def decoupling(drawing, vbp_lefts, vbc_left):
    """MCP fingers from VBP and MCC from VBC to VDD; returns MCC's right."""
    for left in vbp_lefts:
        taps.capacitor(drawing, left, t.PMOS_TOP, VBP_CAP_LENGTH, t.VBP_Y)
    mcc = taps.capacitor(drawing, vbc_left, taps.VBC_CAP_TOP, VBC_CAP_LENGTH,
                         t.VBC_Y)
    return mcc.right


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
# Each VBP detector is a comparator of RO against a divider tap (an NMOS
# pair on an NC tail under a PMOS mirror), whose output drives a slow
# inverter and a pull device. Each VBC detector compares a copy of the VBC
# diode with a copy of NC. An inverter's PMOS sits over its NMOS, their gates
# share one poly contacted between the bands, and nodes reach the next
# stage on Metal1 between the bands, over strips strapped no higher than
# LOW_STRAP.

S = START_UP

WIRE_Y = 1.16          # Metal1 between the bands, M1.b clear of LOW straps


def _sense(drawing, left, line_y, p_width, p_length, n_length, nc_offset):
    """Sense NMOS at left with its drain strip on the right, the PMOS on
    the line above with its drain strip over it; returns the NMOS, the
    sense strap x and the NC riser x."""
    nmos, nmos_y = _nmos(drawing, left, FINGER, (n_length,))
    _source(drawing, nmos, 0)
    x = nmos.centre(1)
    pmos = _pmos(drawing, snap(nmos.right - 2 * END_STRIP - p_length),
                 p_width, (p_length,))
    _pmos_source(drawing, pmos, 0)
    _gate_to_line(drawing, pmos, 0, line_y)
    _column(drawing, x, nmos, pmos)
    pad = _gate_contact(drawing, snap(nmos.gates[0][0] + nc_offset), nmos_y)
    riser = _lift(drawing, pad, nmos_y, NC_Y)
    return nmos, pmos, x, riser


@dataclass(frozen=True)
class Comparator:
    tail: object        # NMOS on NC
    reference: object   # pair half on the tap, drain in the middle strip
    sense: object       # pair half on RO, drain in the middle strip
    risers: tuple       # NC, tap and RO risers
    out_x: float        # output strip, under the mirror's output PMOS
    right: float


def _comparator(drawing, left, tap_y, out_on_sense):
    """MxT on NC, then the halves on RO and on the tap, each of two fingers
    around its drain, over an NC-tail node on LOW, under a PMOS mirror
    whose diode sits over the left half. The output is the drain of the
    RO half if out_on_sense, else of the tap half; that half is drawn on
    the right, so the output leaves the block without crossing the other."""
    tail, tail_y = _nmos(drawing, left, FINGER, (S["comparator_length"],))
    _source(drawing, tail, 0)

    # The left half, RO's in the pull-up and the tap's in the pull-down, is
    # the longer, which moves each trip further from the operating current.
    first, first_y = _nmos(drawing, snap(tail.right + SPACE), FINGER,
                           (S["offset_length"],) * 2)
    second, second_y = _nmos(drawing, snap(first.right + SPACE), FINGER,
                             (S["comparator_length"],) * 2)
    if out_on_sense:
        reference, reference_y, sense, sense_y = first, first_y, second, second_y
    else:
        sense, sense_y, reference, reference_y = first, first_y, second, second_y
    tail_x = [_drain(drawing, tail, 1, up_to=LOW_STRAP)]
    for half in (sense, reference):
        tail_x += [_drain(drawing, half, 0, up_to=LOW_STRAP),
                   _drain(drawing, half, 2, up_to=LOW_STRAP)]
    for x in tail_x:
        _via1(drawing, x, LOW)
    _track(drawing, LOW, min(tail_x), max(tail_x))

    risers = [_lift(drawing, _gate_contact(drawing, _centre(tail, 0), tail_y),
                    tail_y, NC_Y)]
    for half, y, track in ((reference, reference_y, tap_y),
                           (sense, sense_y, RO_Y)):
        risers.append(_lift(drawing, _gate_contact(drawing, _centre(half, 0),
                                                   y), y, track))

    # mirror: the diode over one half's drain, the output over the other's
    width = S["mirror_width"]
    length = (S["comparator_length"],)
    out_half, diode_half = ((sense, reference) if out_on_sense
                            else (reference, sense))
    pmos = {}
    for name, half in (("out", out_half), ("diode", diode_half)):
        x = half.centre(1)
        device = _pmos(drawing, snap(x + R("Cnt.c") + R("Cnt.a") / 2
                                     - 2 * END_STRIP - S["comparator_length"]),
                       width, length)
        _pmos_source(drawing, device, 0)
        _column(drawing, x, half, device)
        pmos[name] = device
    bar_y = pmos["diode"].top + R("Cnt.e") + R("Cnt.a") / 2
    left_pmos, right_pmos = pmos["diode"], pmos["out"]
    head = R("Cnt.a") / 2 + R("Cnt.d")
    diode_x = diode_half.centre(1)
    bar = devices.poly_bar(drawing, left_pmos.gates[0][0],
                           right_pmos.gates[0][1], bar_y)
    for device in pmos.values():
        devices.gate(drawing, device, 0, bar[3])
    devices.strap(drawing, diode_x, pmos["diode"].bottom + R("Cnt.c"),
                  pmos["diode"].top - R("Cnt.c"), up_to=bar_y)
    _gate_contact(drawing, diode_x, bar_y)
    out_x = out_half.centre(1)
    return Comparator(tail, reference, sense, tuple(risers), out_x,
                      max(second.right, right_pmos.right))


def _inverter(drawing, left, n_width, n_length, p_width, p_length,
              n_bottom=t.NMOS_BOTTOM):
    """NMOS with its drain strip on the right and the PMOS over it, their
    gates on one contact between the bands; returns both, the contact x
    and the output strip x."""
    nmos, _ = _nmos(drawing, left, n_width, (n_length,), bar=False,
                    bottom=n_bottom)
    pmos = _pmos(drawing, snap(nmos.right - 2 * END_STRIP - p_length),
                 p_width, (p_length,))
    _source(drawing, nmos, 0)
    _pmos_source(drawing, pmos, 0)
    gate = _shared_gate(drawing, nmos, pmos, 0, 0)
    return nmos, pmos, gate, nmos.centre(1)


def vbp_pull_down(drawing, left, qr_x):
    """Comparator of RO against tap 17/25, the inverter MDI over MDJ, the
    slow inverter MDL, MDP over MDN, and MDK under MDC. Returns the risers
    to NC and the right edge."""
    comparator = _comparator(drawing, left, TAP17_Y, out_on_sense=True)

    # MDJ is narrow, so it sits high in the band, clear of the rail
    weak_bottom = t.NMOS_BOTTOM + FINGER - S["weak_width"]
    mdj, mdi, gate, dny_x = _inverter(
        drawing, snap(comparator.right + SPACE), S["weak_width"],
        S["weak_length"], S["down_buffer_width"], S["switch_length"],
        n_bottom=weak_bottom)
    _wire(drawing, comparator.out_x, WIRE_Y, gate, WIRE_Y)
    _column(drawing, dny_x, mdj, mdi)

    # MDL and MDP on one Activ; MDP's gate over MDN's
    stack_lengths = (S["limiter_length"], S["switch_length"])
    stack = _pmos(drawing, snap(mdi.right + SPACE), S["limiter_width"],
                  stack_lengths)
    mdn, _ = _nmos(drawing, snap(stack.gates[1][0] - END_STRIP), FINGER,
                   (S["switch_length"],), bar=False)
    _pmos_source(drawing, stack, 0)
    _source(drawing, mdn, 0)
    gate = _shared_gate(drawing, mdn, stack, 0, 1)
    _wire(drawing, dny_x, WIRE_Y, gate, WIRE_Y)
    dng_x = mdn.centre(1)
    if abs(dng_x - stack.centre(2)) > 1e-9:
        raise ValueError("MDP's drain strip is not over MDN's")
    _column(drawing, dng_x, mdn, stack, up_to=DOWN_Y)
    _via1(drawing, dng_x, DOWN_Y)

    # MDL's gate up to QR
    pad, pad_y = _top_contact(drawing, stack, 0)
    _wire(drawing, pad, pad_y, pad, QR_Y)
    _via1(drawing, pad, QR_Y)
    _track(drawing, QR_Y, qr_x, pad)

    # MDC over MDK, their gates joined through MDC's channel
    mdc = _pmos(drawing, snap(stack.right + SPACE), S["down_cap_width"],
                (S["down_cap_length"],))
    _pmos_source(drawing, mdc, 0)
    _pmos_source(drawing, mdc, 1)
    cap_x, cap_y = _top_contact(drawing, mdc, 0)
    if abs(cap_y - DOWN_Y) > 1e-9:
        raise ValueError("MDC's gate contact is off the DNG track")
    _via1(drawing, cap_x, DOWN_Y)
    _track(drawing, DOWN_Y, dng_x, cap_x)

    pull_lengths = (S["pull_length"],) * S["down_pull_fingers"]
    probe = _probe(FINGER, pull_lengths)
    middle = S["down_pull_fingers"] // 2
    mdk, mdk_y = _nmos(drawing, snap(cap_x - _centre(probe, middle)), FINGER,
                       pull_lengths)
    if mdk.left - mdn.right < SPACE - 1e-9:
        raise ValueError("Act.b: MDK too close to MDN")
    vbp_x = []
    for index in range(len(mdk.strips)):
        if index % 2 == 0:
            _source(drawing, mdk, index)
        else:
            vbp_x.append(_drain(drawing, mdk, index, up_to=LOW_STRAP))
            _via1(drawing, vbp_x[-1], LOW)
    riser = snap(vbp_x[-1] + RISER_OFFSET)
    _track(drawing, LOW, vbp_x[0], riser)
    _riser(drawing, riser, LOW, t.VBP_Y)
    _gate_contact(drawing, cap_x, mdk_y)
    _wire(drawing, cap_x, mdk_y, cap_x, cap_y)
    return comparator, comparator.risers[:1], max(mdk.right, mdc.right,
                                                  riser + ACROSS / 2)


def vbp_pull_up(drawing, left):
    """Comparator of RO against tap 19/25, the NOR of its output and the
    coarse sense MUS over MUR, starved by MUL, and MUK over MUC. Returns the
    risers to NC and the right edge."""
    comparator = _comparator(drawing, left, TAP19_Y, out_on_sense=False)

    # NOR: MUN and MUG from UPG to UPL under MUP and MUQ in series
    lengths = (S["switch_length"],) * 2
    nor_n = devices.folded(drawing, snap(comparator.right + SPACE),
                           t.NMOS_BOTTOM, FINGER, lengths)
    nor_p = _pmos(drawing, nor_n.left, S["up_switch_width"], lengths)
    _pmos_source(drawing, nor_p, 0)
    ups_gate = _shared_gate(drawing, nor_n, nor_p, 0, 0)
    upc_gate = _shared_gate(drawing, nor_n, nor_p, 1, 1)
    _wire(drawing, comparator.out_x, WIRE_Y, ups_gate, WIRE_Y)

    # UPG: the PMOS drain up to its track, both NMOS drains on LOW and a
    # riser to the same track, so the inputs pass over low straps only
    upg_x = _pmos_drain(drawing, nor_p, 2, up_to=UP_Y)
    _via1(drawing, upg_x, UP_Y)
    upg_low = [_drain(drawing, nor_n, index, up_to=LOW_STRAP)
               for index in (0, 2)]
    for x in upg_low:
        _via1(drawing, x, LOW)
    upg_riser = snap(upg_low[1] + RISER_OFFSET)
    _track(drawing, LOW, upg_low[0], upg_riser)
    _riser(drawing, upg_riser, LOW, UP_Y)

    # UPL: the middle strip on GATE to MUL, right of MUR
    upl_x = [_drain(drawing, nor_n, 1, up_to=GATE)]

    # coarse sense: MUS on VBP over MUR's middle strip
    ref_lengths = (S["up_ref_length"],) * 2
    probe = _probe(FINGER, ref_lengths)
    mus_width = 2 * END_STRIP + S["sense_length"]
    strip_x = R("Cnt.c") + R("Cnt.a") / 2
    mur_left = snap(max(nor_n.right + SPACE,
                        nor_p.right + SPACE + mus_width - strip_x
                        - probe.centre(1)))
    mur, mur_y = _nmos(drawing, mur_left, FINGER, ref_lengths)
    _source(drawing, mur, 0)
    _source(drawing, mur, 2)
    upc_x = mur.centre(1)
    mus = _pmos(drawing, snap(upc_x + strip_x - mus_width),
                S["sense_width"], (S["sense_length"],))
    _pmos_source(drawing, mus, 0)
    _gate_to_line(drawing, mus, 0, t.VBP_Y)
    _column(drawing, upc_x, mur, mus)
    _wire(drawing, upc_gate, WIRE_Y, upc_x, WIRE_Y)
    risers = [comparator.risers[0]]

    # MUL starves the NOR's pull-down; it shares MUR's NC bar, which keeps
    # GATE clear for UPL over MUR
    mul, mul_y = _nmos(drawing, snap(mur.right + SPACE), FINGER,
                       (S["up_limit_length"],))
    half = R("Cnt.a") / 2 + R("Cnt.d")
    drawing.rect("GatPoly", mur.gates[-1][1], mur_y - half, mul.gates[0][0],
                 mur_y + half)
    _source(drawing, mul, 1)
    upl_x.append(_drain(drawing, mul, 0, up_to=GATE))
    for x in upl_x:
        _via1(drawing, x, GATE)
    _track(drawing, GATE, upl_x[0], upl_x[1])
    risers.append(_lift(drawing, _gate_contact(drawing, _centre(mul, 0),
                                               mul_y), mul_y, NC_Y))

    # MUK over MUC, their gates joined through MUK's channel
    muk = _pmos(drawing, snap(max(mus.right, mul.right) + SPACE),
                S["up_pull_width"], (S["pull_length"],))
    _pmos_source(drawing, muk, 0)
    vbp_x = _pmos_drain(drawing, muk, 1, up_to=t.VBP_Y)
    drawing.square("Via1", vbp_x, t.VBP_Y, R("V1.a"))
    _box(drawing, "Metal1", vbp_x, t.VBP_Y, M1_ACROSS, ALONG)
    pull_x, pull_y = _top_contact(drawing, muk, 0)
    _wire(drawing, pull_x, pull_y, pull_x, UP_Y)
    _via1(drawing, pull_x, UP_Y)
    _track(drawing, UP_Y, upg_x, pull_x)

    cap_lengths = (S["up_cap_length"],) * S["up_cap_fingers"]
    head = R("Cnt.a") / 2 + R("Cnt.d")
    probe = _probe(FINGER, cap_lengths)
    muc, muc_y = _nmos(drawing, snap(max(mul.right + SPACE,
                                         pull_x - _centre(probe, 0))),
                       FINGER, cap_lengths)
    for index in range(len(muc.strips)):
        _source(drawing, muc, index)
    if not muc.gates[0][0] + head <= pull_x <= muc.gates[0][1] - head:
        raise ValueError("MUK's gate is not over MUC's first gate")
    _gate_contact(drawing, pull_x, muc_y)
    _wire(drawing, pull_x, muc_y, pull_x, pull_y)
    return comparator, tuple(risers), max(muc.right, muk.right)


def vbc_pull_down(drawing, left):
    """MVS and MVR, the inverter MVP over MVN, and MVK."""
    mvr, mvs, vcs_x, nc_riser = _sense(drawing, left, t.VBC_Y,
                                S["vbc_sense_width"], S["vbc_sense_length"],
                                S["vbc_ref_length"], 0.5)

    # MVN is narrow, so it sits high in the band, clear of the rail
    weak_bottom = t.NMOS_BOTTOM + FINGER - S["weak_width"]
    mvn, _ = _nmos(drawing, snap(mvr.right + SPACE), S["weak_width"],
                   (S["weak_length"],), bar=False, bottom=weak_bottom)
    _source(drawing, mvn, 0)
    mvp = _pmos(drawing, snap(mvn.right - 2 * END_STRIP - S["switch_length"]),
                FINGER, (S["switch_length"],))
    if mvp.left - mvs.right < SPACE - 1e-9:
        raise ValueError("Act.b: MVP too close to MVS")
    _pmos_source(drawing, mvp, 0)
    gate = _shared_gate(drawing, mvn, mvp, 0, 0)
    _wire(drawing, vcs_x, BETWEEN, gate, BETWEEN)
    vcg_x = mvn.centre(1)
    _column(drawing, vcg_x, mvn, mvp)

    # MVK with its gate contacted between the bands, on VCG
    mvk, _ = _nmos(drawing, snap(mvn.right + SPACE), FINGER,
                   (S["pull_length"],), bar=False)
    _source(drawing, mvk, 0)
    x0, x1 = mvk.gates[0]
    head = R("Cnt.a") / 2 + R("Cnt.d")
    kick_x = snap((x0 + x1) / 2)
    drawing.rect("GatPoly", x0, mvk.bottom - R("Gat.c"), x1, BETWEEN)
    drawing.rect("GatPoly", kick_x - head, BETWEEN - head, kick_x + head,
                 BETWEEN + head)
    _gate_contact(drawing, kick_x, BETWEEN)
    _wire(drawing, vcg_x, BETWEEN, kick_x, BETWEEN)
    vbc_x = _drain(drawing, mvk, 1, up_to=t.VBC_Y)
    drawing.square("Via1", vbc_x, t.VBC_Y, R("V1.a"))
    _box(drawing, "Metal1", vbc_x, t.VBC_Y, M1_ACROSS, ALONG)
    return nc_riser, max(mvk.right, mvp.right)


# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------

def ties(drawing, lefts, width=None):
    """Substrate ties at the given left edges; with a width, the NWell tie
    along the VDD rail across it."""
    for left in lefts:
        taps.substrate_tie(drawing, left, left + TIE_WIDTH)
    if width is not None:
        taps.nwell_tie(drawing, width)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def csl_bias_ref(name="csl_bias_ref"):
    drawing = Drawing(name)
    ro_x, replica_width = replica(drawing)
    replica_p = stages.plan(stages.StageSize()).c_right

    # the first MCP finger fits between the replica and MP1
    cap_width = vbp_cap_width()
    cap_left = snap_up(replica_p + SPACE)
    pair_left = snap_up(replica_width + SPACE / 2)
    while mirror_left(pair_left) < cap_left + cap_width + SPACE - 1e-9:
        pair_left = snap(pair_left + 0.005)
    amp = amplifier(drawing, pair_left, ro_x)
    cap2_left = snap(amp.free[1] + SPACE)
    ref = reference(drawing, snap(amp.right + SPACE), amp.nc_bar)

    # divider over the NC row, its VSS end over one of the row's sources
    least = snap_up(cap2_left + cap_width + 2 * R("Sal.c"))
    offset = vss_end_x(0)
    divider_left = min(snap(x - offset) for x in ref.sources
                       if x - offset >= least - 1e-9)
    links, divider_right = divider(drawing, divider_left)
    mpv_left = snap_up(divider_right + 2 * R("Sal.c"))
    mcc_left = snap(vbc_diode(drawing, mpv_left) + SPACE)
    cap3_left = snap(mcc_left + 2 * END_STRIP + VBC_CAP_LENGTH + SPACE)
    if ref.p_left - (cap3_left + cap_width) < SPACE - 1e-9:
        raise ValueError("Act.b: the last MCP finger is too close to MPC")
    decoupling(drawing, (cap_left, cap2_left, cap3_left), mcc_left)
    _track(drawing, VREF_Y, amp.vref_riser, ref.vref_riser)

    # start-up detectors, with a tie after each and at the end
    risers = [ref.nc_riser, ref.nc_x]
    down, nc, right = vbp_pull_down(drawing, snap(ref.right + SPACE),
                                    ref.qr_x)
    risers += nc
    tie = snap(right + SPACE + R("pSD.c1"))
    ties(drawing, [tie])
    up, nc, right = vbp_pull_up(drawing, snap(tie + TIE_WIDTH + R("pSD.c1")
                                              + SPACE))
    risers += nc
    tie = snap(right + SPACE + R("pSD.c1"))
    ties(drawing, [tie])
    riser, right = vbc_pull_down(drawing, snap(tie + TIE_WIDTH + R("pSD.c1")
                                               + SPACE))
    risers.append(riser)
    _track(drawing, NC_Y, min(risers), max(risers))
    tie = snap(right + SPACE + R("pSD.c1"))
    ties(drawing, [tie])

    # RO from the replica's output strap, the taps from the divider
    _via1(drawing, ro_x, RO_Y)
    _track(drawing, RO_Y, ro_x, max(down.risers[2], up.risers[2]))
    _track(drawing, TAP17_Y, links[TAP_AFTER + 1], down.risers[1])
    _track(drawing, TAP19_Y, links[TAP_AFTER - 1], up.risers[1])

    width = stages._round_up_sites(tie + TIE_WIDTH + R("pSD.c1")
                                   + snap_up(SPACE / 2))
    devices.frame(drawing, width)
    ties(drawing, [], width)
    return drawing.cell
