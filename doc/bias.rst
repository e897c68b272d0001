.. ----------------------------------------------------------------------------
.. bias.rst    csl_bias_ref datasheet
.. ----------------------------------------------------------------------------

===================================
csl_bias_ref replica bias datasheet
===================================

``csl_bias_ref`` sets the two bias lines of a block. VBP is the gate of every
slice's current source M_P and VBC the gate of every cascode M_C. A replica
x1 stage with its input at VSS is held by an amplifier so that its output,
which is V_OH, sits at V_REF = 18/25 VDD. Every slice mirrors the same lines
with an M_P of the replica's length, so every slice sits near V_REF too.
One bias slice serves a block, and the lines reach the other rows through
the tap columns (doc/template.rst). Three pull devices, off in operation,
bring a line of 400 slices up from either rail within 0.5 µs of power-up.

1 Circuit
=========

The devices are listed in the following table. The schematic is
``cdl/csl_bias_ref.cdl``, and the layout is drawn by ``zolin/bias.py`` from
the same values (``zolin/design_values.toml``, sections ``bias`` and
``start_up``).

=========  ============  ============================  ====================================================
device     type          W / L (µm), fingers           role
=========  ============  ============================  ====================================================
XR1-XR25   rppd          0.50 / 5.00 each              divider, V_REF after the seventh strip
MRP        sg13_lv_pmos  8 / 1, 2                      replica M_P, gate VBP
MRC        sg13_lv_pmos  2 / 0.13, 2                   replica M_C, gate VBC
MRL, MRD   sg13_lv_nmos  1 / 0.88, 2; 0.3 / 1.32       replica M_L (gate at VSS) and M_D, output RO
MN1        sg13_lv_nmos  3.64 / 1, 8                   amplifier input on RO, drain D1
MN2        sg13_lv_nmos  4 / 1, 8                      amplifier input on VREF, drain VBP
MP1, MP2   sg13_lv_pmos  4 / 1, 2 each                 mirror load, diode on D1, output VBP
MT         sg13_lv_nmos  4 / 1, 8                      amplifier tail, gate NC, about I
MNR        sg13_lv_nmos  0.5 / 10                      reference current from V_REF, about I/4, into QR
MPR        sg13_lv_pmos  2 / 1                         diode on QR
MPC        sg13_lv_pmos  4 / 1, 2                      copy of twice MPR into NC
MNC        sg13_lv_nmos  2 / 1, 4                      diode on NC, about I/2
MNV        sg13_lv_nmos  12 / 1, 24                    VBC sink, about 3I
MPV        sg13_lv_pmos  0.9 / 0.26, 3                 VBC diode
MDS, MDR   pmos, nmos    1 / 1; 0.5 / 2                VBP pull-down detector on DNS
MDL, MDP   sg13_lv_pmos  0.3 / 1; 0.3 / 0.5            current-starved pull-up of DNG, MDL on QR
MDN        sg13_lv_nmos  0.5 / 0.5                     pull-down of DNG
MDC        sg13_lv_pmos  3 / 3                         capacitor from DNG to VDD
MDK        sg13_lv_nmos  1.5 / 0.5, 3                  VBP pull-down, gate DNG
MUS, MUR   pmos, nmos    1 / 1; 0.5 / 0.7              VBP pull-up detector on UPS
MUP        sg13_lv_pmos  1 / 0.5                       pull-up of UPG
MUN, MUL   sg13_lv_nmos  0.5 / 0.5; 0.5 / 4            current-starved pull-down of UPG, MUL on NC
MUC        sg13_lv_nmos  2 / 4, 4                      capacitor from UPG to VSS
MUK        sg13_lv_pmos  2.5 / 0.5                     VBP pull-up, gate UPG
MVS, MVR   pmos, nmos    0.3 / 0.52; 0.5 / 1.5         VBC pull-down detector on VCS
MVP, MVN   pmos, nmos    0.5 / 0.5; 0.3 / 2            inverter on VCG
MVK        sg13_lv_nmos  0.5 / 0.5                     VBC pull-down, gate VCG
MCP        sg13_lv_pmos  8 / 8, 2                      VBP decoupling to VDD
MCC        sg13_lv_pmos  3.48 / 2                      VBC decoupling to VDD
=========  ============  ============================  ====================================================

1.1 Loop
--------

The amplifier is a single stage with an NMOS pair, because the inputs sit at
0.72 VDD and a PMOS pair would not fit under 1.08 V. MN1 is 9 % narrower
than MN2, which sets the replica output about 6 mV above V_REF. A slice
whose VDD is lower than the bias slice's sees less V_SG on its M_P and sits
below V_REF, by about 14 mV for 5 mV of VDD at the replica's gain, so the
offset centres slices with 0 mV to 5 mV of VDD drop within 10 mV of V_REF.

The tail and the VBC sink are set from V_REF and never from VBP. MNR, with
V_REF on its gate, drives the diode MPR, and MPC copies twice that current
into the diode MNC. The node NC then sets the tail MT, about I, and the VBC
sink MNV, about 3I. A tail taken from VBP, as in the former slice, is nearly
zero while VBP sits near VDD after power-up, and the loop then cannot move
a long line. The reference current follows the slice current over the
corners because both are square-law NMOS currents near the same overdrive
(MNR carries 0.25 I at tt and 27 °C and at ss and 125 °C, from the
schematic operating point of ``study/start/run.sh chosen``).

VBC is one PMOS gate-source voltage of the diode MPV below VDD. MPV's three
fingers carry 3I at the current density that the single finger of the former
slice carried at I, so VBC keeps its value, and the diode's conductance,
which sets how fast the VBC line settles, is three times larger.

1.2 Start-up
------------

Three detectors each compare a copy of a line current with a copy of NC and
switch a pull device through a slow inverter, which turns the device on
after about 0.1 µs and off within a few nanoseconds. In operation all three
are off, and a step of a few tens of millivolts, such as a block switching
one way, leaves them off.

==============  ===================================================  ================================
pull device     acts while                                           delay of the slow edge set by
==============  ===================================================  ================================
MDK (VBP down)  the copy in MDS (I/8 at the operating point) is      MDL on QR charging MDC and DNG
                below MDR's current, a line current below about I/2
MUK (VBP up)    the copy in MUS is above MUR's current, a line       MUL on NC discharging MUC and UPG
                current above about 1.4 I
MVK (VBC down)  the copy of the VBC diode in MVS is below MVR's      MVN, 0.3 µm / 2 µm
                current, the diode starved below about a sixth
==============  ===================================================  ================================

The slow edges are current-starved: MDL and MUL are copies of the reference
current, so the delay follows the corner with the loop. MDC holds DNG at VDD
and MUC holds UPG at VSS during a fast VDD ramp, so both VBP pull devices
are on from the start of power-up until the detectors have settled.

2 Design choices
================

The choices were made on the schematic with ``study/start/run.sh VARIANT``,
which runs the bias bench of ``benches/bias.sp`` on a scratch copy of the
tree with the variant of ``study/bias/netlist.py`` as ``csl_bias_ref``.
The variants and their figures are listed in ``study/start/results.rst``.
The main figures are given in the following table, all on the bench's
400-slice line with the rule's fill and all at the six corner-temperatures.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - choice
     - alternative
     - figure
   * - tail and VBC sink from V_REF, with three pull devices (ZOLIN bias
       start-up trial)
     - the former slice, tail from VBP
     - 1.34 µs to beyond 5 µs with the fill, against 1 µs
   * - VBC sink at 3I
     - the trial's B-robust, VBC sink at I
     - B-robust starts VBP within 0.51 µs, but VBC settles 1.32 µs after a
       10 ns ramp at ss and 125 °C, because the fill doubles the VBC line
       to about 12 pF. At 2I VBC takes 0.70 µs, at 3I 0.48 µs.
   * - amplifier at twice the former current
     - the former amplifier
     - the start from VDD at tt and 125 °C takes 0.81 µs with the former
       amplifier (``chosen_single_tail``) and 0.45 µs with the doubled one
   * - current-starved inverters, no device under 0.3 µm wide
     - the trial's 0.15 µm weak devices drawn 0.3 µm wide at the same W/L
     - the wider weak device puts four times the gate capacitance on UPS,
       MUK lets go late and VBP overshoots; the start misses at 1.07 µs
   * - MUC 2 µm / 4 µm with MUL 0.5 µm / 4 µm
     - MUC 1 µm / 4 µm with MUL 0.5 µm / 8 µm, or 4 µm / 4 µm with 0.5 µm /
       2 µm
     - under 30 mismatch samples at ss and 125 °C the start from VSS takes
       at most 0.88 µs, 0.82 µs and 0.76 µs; the middle size costs 9 µm of
       the NMOS row less than the largest

The supply current of the slice is the price. It rises from 36.1 µA to
57.1 µA at ss and 125 °C and from 73.4 µA to 129.5 µA at tt and -40 °C
(Section 4), which on a block of 400 x1 slices (7.1 mA at tt and -40 °C)
is 0.8 % more supply. Nearly all of it is the VBC sink at 3I and the tail at
I. A VBC sink of 2I would save I, 6.7 µA to 17.7 µA, for a block start of
0.70 µs on the schematic.

3 Layout
========

The slice is 290 sites (139.20 µm) wide and 876.96 µm² in area, by
``python -m zolin.build report``. Each block is drawn by a function of its
own in ``zolin/bias.py``, left to right: ``replica``, the stage builder's
x1 stage; ``amplifier``, MN1 and MN2 with MP1 and MP2 over them and MT past
a substrate tie; ``reference``, MNC and MNV on one NC gate bar that runs on
from MT, split by a substrate tie for LU.b, and MNR with MPR and MPC over
it; the three detectors ``vbp_pull_down``, ``vbp_pull_up`` and
``vbc_pull_down``; ``decoupling``, the two MCP fingers on either side of
MP1 and MP2 and MCC; ``divider``, five stacks of rppd strips over the NC
row; and ``ties``, the substrate ties between blocks and the NWell tie along
the VDD rail.

The detectors are drawn like standard cells. Each inverter's PMOS sits over
its NMOS, their gates share one poly contacted between the bands, and the
output strips are joined by one Metal1 strap. The sense node reaches the
inverter on Metal1 between the bands. Each pull device's gate is joined to
its capacitor's through the capacitor's channel by one Metal1 strap.

Nets cross the cell on Metal2 at two heights in the NMOS band and on one
track each over the PMOS band (V_REF, QR, NC and the two pull-device gates),
and Metal3 risers join them and reach the VBP and VBC lines. No Metal4 is
used, so the tap stripes of a neighbouring column pass undisturbed. The
cell has no signal pins. Its LEF states SYMMETRY X Y. The divider's VSS end
drops onto a source strap of the NC row below it.

4 Figures
=========

The rows of the bias bench (``benches/bias.sp``, measured by
``benches/bias_measure.py``) run on the extracted netlists of
``csl_bias_ref``, ``csl_inv_x1``, ``csl_tap`` and ``csl_fill_8`` at both
locked corners and three temperatures. The bench's 400-slice line holds the
80 taps and the 167 ``csl_fill_8`` that the decoupling rule asks for
(doc/template.rst, Section 4.5); a line of one slice holds neither. The
figures below are from ``signoff run signoff/zolin.toml`` on commit
COMMIT.

========================  =======  =======  =======  =======  =======  =======  ==============
figure                    tt -40   tt 27    tt 125   ss -40   ss 27    ss 125   limit
========================  =======  =======  =======  =======  =======  =======  ==============
slice current (µA)        17.66    14.51    11.04    9.54     8.26     6.73     5 to 20
V_OH - V_REF, same VDD    5.5      5.7      6.6      5.8      6.1      7.1      ±10 mV
V_OH - V_REF, VDD - 5 mV  -7.9     -7.9     -7.5     -7.1     -6.8     -6.3     ±10 mV
start, one slice (µs)     0.023    0.030    0.040    0.038    0.042    0.054    at most 1
start, 400 slices (µs)    0.261    0.319    0.412    0.338    0.391    0.498    at most 1
overshoot, largest        0.055    0.037    0.024    0.026    0.017    0.010    at most 0.20
ringing past 1 µs         0        0        0        0        0        0        at most 0.02
supply of the slice (µA)  129.5    107.1    85.2     78.2     67.7     57.1     none
VBP (V)                   0.612    0.641    0.711    0.502    0.530    0.594
VBC (V)                   0.248    0.287    0.356    0.203    0.230    0.283
========================  =======  =======  =======  =======  =======  =======  ==============

The errors are in mV. The start times are the largest of the four runs
(ramps of 10 ns and 10 µs, VBP held at VSS or at VDD until the ramp ends).
The longest block start, 0.498 µs at ss and 125 °C, is the 10 ns ramp with
VBP held at VSS. The largest overshoot is the 0.14 pC step on a line of one
slice, which saturates the amplifier.

VDD - VBC is 0.88 V to 0.95 V at -40 °C, 0.85 V to 0.91 V at 27 °C and
0.80 V to 0.84 V at 125 °C, within 20 mV of the former slice's at every
point.

5 Starts beyond the bench
=========================

``study/start/run.sh cases`` runs ``study/start/cases.py`` on the decks and
extracted cells that ``signoff sim signoff/zolin.toml bias`` writes, on the
same line of 400 slices, 80 taps and 167 fills. The figures below are from
that command on commit COMMIT, and every run is listed in
``study/start/results.rst``.

5.1 Paused ramps
----------------

A DC sweep of VDD from 0 V finds each detector's threshold, the supply at
which its pull device's gate crosses half of VDD. VDD then ramps at the
bench's slope (full scale in 10 ns or in 10 µs), stops for 10 µs at the
threshold, and completes. Every threshold from 0.1 V up is paused at, and
so are 0.6 VDD and 0.8 VDD, with VBP and VBC left free. The start is taken
from the end of the ramp as in the bench.

PAUSED

5.2 Mismatch
------------

The bench's four block starts run on 30 samples of the kit's mismatch
models (seeds 1 to 30) at ss and 125 °C and at tt and -40 °C. Every device
of the bias slice draws its own sample. The 400 slices of the line are one
sampled slice whose line currents are repeated, which is what a line of
many slices averages to.

MISMATCH

6 Hand calculation
==================

Each rppd strip is 5 µm long and 0.512 µm wide in the model (0.5 µm drawn
plus twice its 6 nm widening), or 9.77 squares. At 260 Ω per square (res_typ)
with 70 Ω at each head, a strip is 2.68 kΩ and the divider 67.0 kΩ, which
draws 17.9 µA at 1.2 V. At res_wcs (286 Ω per square) and 1.08 V it is
73.3 kΩ and 14.7 µA. The strips are equal, so V_REF is 18/25 VDD whatever
the sheet resistance, 0.8640 V at tt and 0.7776 V at ss. The bench prints
0.864 V and 0.7776 V.

The slice draws the replica current I, I/4 in MNR and MPR, I/2 in MPC and
MNC, I in the tail and 3I in the VBC branch, 5.75 I in all, plus the
divider and the three detectors. Each detector conducts the smaller of its
two copies, I/16 in MDR, I/8 in MUS and I/12 in MVR, about 0.27 I together,
and each inverter draws nothing once settled. With I from the row
bias_current this gives 105.2 µA at tt and 27 °C against 107.1 µA
simulated, and 55.3 µA at ss and 125 °C against 57.1 µA. Both would show a
factor of 2 in the divider or in a mirror ratio.

7 Open items
============

The bias rows run without mismatch; the levels rows under mismatch draw a
sample for every device of the bias slice as well (``doc/levels.rst``,
Section 6). The fast corner is not run in CI, and a schematic run of the
former slice gave up to 26.7 µA per slice there, above the 20 µA window
(design review, row B5).
