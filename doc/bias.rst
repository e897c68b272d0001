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
the tap columns (doc/template.rst).

1 Circuit
=========

The devices are listed in the following table. The schematic is
``cdl/csl_bias_ref.cdl``, and the layout is drawn by ``zolin/bias.py`` from
the same values.

========  ============  ===============================  ==================================================
device    type          W / L (µm)                       role
========  ============  ===============================  ==================================================
XR1-XR25  rppd          0.50 / 5.00 each                 divider, V_REF after the seventh strip
MRP       sg13_lv_pmos  8 / 1, 2 fingers                 replica M_P, gate VBP
MRC       sg13_lv_pmos  2 / 0.13, 2 fingers              replica M_C, gate VBC
MRL, MRD  sg13_lv_nmos  1 / 0.88, 2 fingers; 0.3 / 1.32  replica M_L (gate at VSS) and M_D, output RO
MN1       sg13_lv_nmos  1.82 / 1, 4 fingers              amplifier input on RO, drain D1
MN2       sg13_lv_nmos  2 / 1, 4 fingers                 amplifier input on VREF, drain VBP
MP1, MP2  sg13_lv_pmos  2 / 1 each                       mirror load, diode on D1, output VBP
MT        sg13_lv_nmos  2 / 1, 4 fingers                 amplifier tail, gate NC
MPC       sg13_lv_pmos  4 / 1                            copy of I/2 from VBP into NC
MNC       sg13_lv_nmos  2 / 1, 4 fingers                 diode on NC
MNV       sg13_lv_nmos  4 / 1, 8 fingers                 sink of I from VBC
MPV       sg13_lv_pmos  0.30 / 0.26                      VBC diode
MSP       sg13_lv_pmos  0.30 / 8, gate VSS               start-up pull-up of S
MSN       sg13_lv_nmos  1 / 0.5, 2 fingers               start-up sense, gate NC
MSK       sg13_lv_nmos  0.5 / 2                          start-up kick, pulls VBP down while S is high
MCP       sg13_lv_pmos  4 / 8                            VBP decoupling to VDD
MCC       sg13_lv_pmos  3.48 / 2                         VBC decoupling to VDD
========  ============  ===============================  ==================================================

The amplifier is a single stage with an NMOS pair, because the inputs sit at
0.72 VDD and a PMOS pair would not fit under 1.08 V. Its tail is not set by
a resistor. MPC copies half of the replica current from VBP into the diode
MNC, and MT mirrors it, so the mirror load MP1 and MP2 runs at the current
density of M_P at every corner. The mirror's diode node D1 then sits close
to VBP, the pair sees equal drain voltages, and the replica error spreads
by only 2.2 mV over the corners (Section 2).

The same node NC sets the current of the VBC diode MPV through MNV. VBC is
therefore one PMOS gate-source voltage of a narrow, short device below VDD
at the replica's current, and tracks the corners with M_P.

A tail taken from the loop's own current has a state with no current, with
VBP at VDD and NC at 0 V. In that state S is pulled high by MSP, and MSK
pulls VBP down until NC rises and MSN pulls S low again. In normal operation
S sits at 20 mV to 40 mV and MSK is off.

MN1 is 9 % narrower than MN2, which sets the replica output about 6 mV
above V_REF. A slice whose VDD is lower than the bias slice's sees less
V_SG on its M_P and sits below V_REF, by about 14 mV for 5 mV of VDD at
the replica's gain. The offset centres slices with 0 mV to 5 mV of VDD drop
within 10 mV of V_REF.

2 Design choices
================

The choices above were made with the schematic decks of ``study/bias``,
whose figures are in ``study/bias/results.rst``. Three of them are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - choice
     - alternative tried
     - figure
   * - tail copied from the replica current
     - tail from an rppd resistor into an NMOS diode, as first planned
     - RO - V_REF spreads from -1.41 mV to +4.22 mV (5.63 mV) with the
       resistor tail, against +5.28 mV to +7.49 mV (2.20 mV) with the
       tracking tail; a slice on 5 mV less VDD then reaches -15.1 mV
   * - start-up path MSP, MSN and MSK
     - none
     - without it the loop stays dead after VBP is held at VDD at four of
       the six corner-temperatures, and a 0.14 pC step on one slice kills
       it at three
   * - VBP decoupling of 4 µm / 8 µm
     - 4 µm / 2 µm
     - a step of one slice's charge (0.35 fC) on a line of one slice
       overshoots by 20 % to 26 % with the smaller capacitor (design review,
       row B2), and by 2.6 % to 4.7 % with the larger on the extracted cell
       (Section 4)

3 Layout
========

The slice is 145 sites (69.60 µm) wide and 438.48 µm² in area, by
signoff's lvs figure. From left to right it holds the replica, drawn by the
same stage builder as the slices, the amplifier pair under MP1 and MP2, a
substrate tie, the row of NMOS devices on NC under the divider, MSK, a
second tie, and the PMOS devices MPC, MPV, MCC, MCP and MSP. The divider is
five stacks of five horizontal rppd strips in the PMOS band, alternately
descending and ascending, so that every link between strips and stacks is
a short Metal1 piece. NWell ties run along the VDD rail across the whole
cell, so no device is more than 20 µm from a tie of its own well.

Nets cross the cell on Metal2 at two heights in the NMOS band and two over
the PMOS band, and Metal3 risers join them and reach the VBP and VBC lines.
No Metal4 is used, so the tap stripes of a neighbouring column pass
undisturbed. The cell has no signal pins. Its LEF states SYMMETRY X Y.

4 Figures
=========

The rows of the bias bench (``benches/bias.sp``, measured by
``benches/bias_measure.py``) run on the extracted netlists of
``csl_bias_ref``, ``csl_inv_x1`` and ``csl_tap`` at both locked corners and
three temperatures. The figures below are from
``signoff run signoff/zolin.toml`` on commit 4e8cc27, after M_L and M_D
of the x1 stage and of the replica were resized (``doc/levels.rst``,
Section 6).

========================  =======  =======  =======  =======  =======  =======  ==============
figure                    tt -40   tt 27    tt 125   ss -40   ss 27    ss 125   limit
========================  =======  =======  =======  =======  =======  =======  ==============
slice current (µA)        17.65    14.52    11.07    9.51     8.24     6.73     5 to 20
V_OH - V_REF, same VDD    5.4      5.9      7.5      5.2      5.8      7.2      ±10 mV
V_OH - V_REF, VDD - 5 mV  -8.1     -7.7     -6.7     -7.6     -7.1     -6.2     ±10 mV
start, one slice (µs)     0.038    0.051    0.072    0.040    0.054    0.080    at most 1
start, 400 slices (µs)    2.63     3.51     5.00     2.81     3.81     5.00     at most 1
overshoot, largest        0.131    0.108    0.088    0.143    0.129    0.113    at most 0.20
ringing past 1 µs         0        0        0        0.00002  0        0        at most 0.02
supply of the slice (µA)  73.4     63.9     53.5     44.5     40.6     36.1     none
VBP (V)                   0.611    0.641    0.711    0.502    0.529    0.594
VBC (V)                   0.253    0.279    0.338    0.223    0.238    0.282
========================  =======  =======  =======  =======  =======  =======  ==============

The errors are in mV. The start times are the largest of the four runs
(ramps of 10 ns and 10 µs, VBP held at VSS or at VDD until the ramp ends);
5.0 µs means that a line had not settled within the 5 µs that the run
lasts. The largest overshoot is always the 0.14 pC step on a line of one
slice, which drives the amplifier to its limit, and the same step of the
other sign gives at most 0.007. On 400 slices the step overshoots by at
most 0.00002, and the 0.35 fC step on one slice by 0.015 to 0.037.

VDD - VBC is 0.86 V to 0.95 V at -40 °C, 0.84 V to 0.92 V at 27 °C and
0.80 V to 0.86 V at 125 °C, so the VBC diode follows the temperature
with M_P, which needs less V_SD when hot.

5 Hand calculation
==================

Each rppd strip is 5 µm long and 0.512 µm wide in the model (0.5 µm drawn
plus twice its 6 nm widening), or 9.77 squares. At 260 Ω per square (res_typ)
with 70 Ω at each head, a strip is 2.68 kΩ and the divider 67.0 kΩ, which
draws 17.9 µA at 1.2 V. At res_wcs (286 Ω per square) and 1.08 V it is
73.3 kΩ and 14.7 µA. The strips are equal, so V_REF is 18/25 VDD whatever
the sheet resistance, 0.8640 V at tt and 0.7776 V at ss. The bench prints
0.864 V and 0.7776 V.

The slice draws the replica current I, the copy I/2 in MPC, the tail I/2
and the VBC branch I, so its supply is 3I plus the divider. With I from
the row bias_current this gives 61.5 µA at tt and 27 °C against 63.9 µA
simulated, and 34.9 µA at ss and 125 °C against 36.1 µA. The rest is the
start-up pull-up and the longer drain of MPC, which raises the copy by
channel-length modulation. Both figures would show a factor of 2 in the
divider or a mirror ratio.

6 Open items
============

On a line of 400 slices and 80 taps, about 35 pF of VBP, the bias takes
0.8 µs to 5 µs to settle after power-up, against 1 µs. The amplifier moves
VBP with a current near its tail of I/2, 3 µA to 9 µA. Four times the
amplifier current gave 0.78 µs to 2.06 µs on the schematic
(``study/bias/results.rst``, Section 6), which still misses and moves the
replica error, so the design was left as it is. The row
``bias_start_block`` stands in ``signoff/pending``.

The bias rows run without mismatch; the levels rows under mismatch draw a
sample for every device of the bias slice as well (``doc/levels.rst``,
Section 6). In 40 mismatch samples at tt and -40 °C,
run by the design review on the schematic, the replica's offset had a
sigma of 4.3 mV, and 16 of 40 slices on 5 mV less
VDD fell outside 10 mV of V_REF (design review, row B4). The fast corner
is not run in CI, and a schematic run there gives up to 26.7 µA per slice,
above the 20 µA window (row B5).
