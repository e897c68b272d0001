.. ----------------------------------------------------------------------------
.. characterisation.rst    Liberty of the slices and its checks
.. ----------------------------------------------------------------------------

======================
ZOLIN characterisation
======================

1 Method
========

``make liberty`` extracts every cell with ``signoff extract`` and runs
``zolin/characterise.py`` on the netlists in build/extracted/. Each run is
one ngspice process with one thread in its own folder, and ``JOBS`` runs
share the cores. VBP and VBC come from the extracted ``csl_bias_ref`` in
every deck, as in the fixture of signoff's logic and arcs checks. The
corners are the locked ones, given in the following table.

======  =======  ======  ============================  =================================
corner  VDD      temp    models                        Liberty files
======  =======  ======  ============================  =================================
tt      1.2 V    27 °C   mos_tt, res_typ, cap_typ      zolin_tt.lib, zolin_csl2cmos_tt.lib
ss      1.08 V   125 °C  mos_ss, res_wcs, cap_wcs      zolin_ss.lib, zolin_csl2cmos_ss.lib
======  =======  ======  ============================  =================================

Each corner has two files because Liberty sets its thresholds for a whole
library, and ``csl2cmos_x1`` reads a CSL input but drives a full-swing
output. The tap, the bias slice and the fill cells are in the CSL file of
each corner with their area, pins, pin capacitance and static current,
marked dont_use. Both corners together take 5 min 38 s on 6 cores (180
edge runs and four level and static runs).

2 Levels and thresholds
=======================

A first DC run finds the levels of ``csl_inv_x1`` between an ideal input
and four x1 loads, as the levels bench does. V_TH is the input at which
the output equals the input. The levels and the thresholds that follow
from them are listed in the following table, from ``make liberty`` at
commit 949e00e.

=========================  ============  ============
figure                     tt            ss
=========================  ============  ============
V_OL of x1                 0.0632 V      0.0572 V
V_OH of x1                 0.8697 V      0.7841 V
V_TH of x1                 0.5134 V      0.4585 V
CSL slew thresholds        0.2245 V,     0.2026 V,
                           0.7084 V      0.6387 V
input drive levels         0.08 V,       0.08 V,
                           0.864 V       0.7776 V
=========================  ============  ============

Delays of the CSL file run from V_TH at the input to V_TH at the output,
and its output slews between 20 % and 80 % of the CSL swing. The
``csl2cmos_x1`` file reads delays from V_TH at the input to 50 % of VDD at
the output, and slews between 20 % and 80 % of VDD.

signoff drives an input between the cell's ``levels`` (0.08 V and
0.72 VDD) and reads an input threshold as a share of that span, but an
output threshold as a share of VDD. The input thresholds are therefore
written as 55.285 % at tt and 54.260 % at ss, both V_TH on the drive span,
and the output thresholds of the CSL file as 42.786 % and 42.455 %, V_TH on
VDD. Liberty has one pair of slew thresholds for inputs and outputs, and it
is set for the outputs. An input slew in these tables is thus the time
that a straight ramp between the drive levels takes over 18.7 % to 59.0 %
of its span, while an output's is the time over 18.7 % to 59.0 % of VDD,
1.53 times as many volts. This convention was read off the decks that
signoff wrote for its arcs check on a first, uncommitted set of Liberty
files, and delays measured on those decks' waveforms this way matched
signoff's figures within 0.5 ps at five grid points.

3 Input edge
============

The input edge is a straight ramp between the drive levels, signoff's
default driver. The waveform of a driving x1 stage, taken from the chain
of Section 5 and given to signoff as ``[models] waveform``, was tried for
the two chain points at tt. It brought the fall delay within 3 % of the
chain but left the rise 61 % long. signoff takes one rising waveform for
both edges, and a falling CSL edge, pulled down by M_D, is not the mirror
of a rising one, which the current source charges. The ramp was kept
because it is the default that every arcs item runs on and it leaves the
rise no worse (49 %).

4 Tables
========

Each logic cell (``csl_inv_x1``, ``csl_buf_x2``, ``csl2cmos_x1``) has
cell_rise, cell_fall, rise_transition and fall_transition over 6 input
slews and 5 loads, listed in the following table.

==========  =========================================================
index       values
==========  =========================================================
input slew  0.05, 0.2, 0.5, 1.2, 3, 8 ns
load        2, 6, 15, 35, 80 fF
==========  =========================================================

An x1 input is 9.0 fF at tt and 8.4 fF at ss, so the rated load of four
x1 inputs and 2 fF is 38 fF and 36 fF, and 80 fF is about nine inputs. An
x1 output at 80 fF has a rise transition up to about 7 ns at ss, which sets
the largest input slew. default_max_transition is 8 ns and each output's
max_capacitance 80 fF.

Each point is one run with a rising and a falling input edge. Each edge
has its ramp and then 16 ns (tt) or 32 ns (ss) before the next, and its
output must stay within 2 % of the swing over the last tenth of that
window, or the run fails. The input capacitance is the charge through the
input source over each edge divided by the drive span, at the middle of
the grid (0.5 ns, 15 fF), given as rise_capacitance and fall_capacitance.
VBP and VBC are input pins of the logic cells and inout pins of the others,
as in their LEF, and their capacitance is an AC run at 1 MHz with that line
driven and the other held. For the bias slice this is its output
admittance, the loop included. The static current with the input at each
drive level, times VDD, is leakage_power with ``when`` "!A" and "A", and
cell_leakage_power is their mean. A CSL cell's power is this current, so
no internal_power is given.

5 Second calculation
====================

``python -m zolin.timingcheck leakage`` compares each state's leakage
power with the static bench's current times VDD (``signoff sim
signoff/zolin.toml static``, an x1 driver ahead of each cell). CI runs it
with a 5 % tolerance. The comparison is given in the following table, from
the libraries of commit 949e00e and a static run on commit 011724f, whose
bench and cells are unchanged since.

======  ===============  =====  ==========  ==========
corner  cell             state  Liberty     bench
======  ===============  =====  ==========  ==========
tt      ``csl_inv_x1``   !A     17414 nW    17414 nW
tt      ``csl_inv_x1``   A      17747 nW    17748 nW
tt      ``csl_buf_x2``   !A     52909 nW    52909 nW
tt      ``csl_buf_x2``   A      52575 nW    52576 nW
tt      ``csl2cmos_x1``  !A     35168 nW    35166 nW
tt      ``csl2cmos_x1``  A      35499 nW    35500 nW
ss      ``csl_inv_x1``   !A     7268 nW     7267 nW
ss      ``csl_inv_x1``   A      7397 nW     7397 nW
ss      ``csl_buf_x2``   !A     22061 nW    22061 nW
ss      ``csl_buf_x2``   A      21932 nW    21932 nW
ss      ``csl2cmos_x1``  !A     14693 nW    14682 nW
ss      ``csl2cmos_x1``  A      14810 nW    14810 nW
======  ===============  =====  ==========  ==========

Every state agrees within 0.1 %.

signoff's own leakage items take every source of the deck, the fixture's
bias slice too, and read 151 µW for one x1 at tt against its own 17.4 µW.
One bias slice feeds every slice on its lines, so that figure would count
the bias slice once per cell. Those items stand in ``signoff/pending`` as
'tool:' rows, and this comparison stands in for them.

``python -m zolin.timingcheck chain`` drives five x1 stages, each loaded by
the next and three more x1 inputs, with a 0.2 ns ramp, and compares the
third stage's delays with the table at the input slew that the second
stage gives it and at four times the Liberty input capacitance. The
results are listed in the following table, from the libraries of commit
949e00e.

======  =====  =============  ==========  ==========  ==========  =======
corner  edge   input slew     load        table       chain       table /
                                                                  chain
======  =====  =============  ==========  ==========  ==========  =======
tt      rise   1.111 ns       35.9 fF     1.432 ns    0.963 ns    1.49
tt      fall   1.891 ns       35.9 fF     0.857 ns    1.052 ns    0.81
ss      rise   2.023 ns       33.7 fF     2.628 ns    1.747 ns    1.50
ss      fall   3.405 ns       33.7 fF     1.625 ns    1.915 ns    0.85
======  =====  =============  ==========  ==========  ==========  =======

The falls are within the check's 25 %, and the rises miss it at both
corners, so ``timing:chain:tt:rise`` and ``timing:chain:ss:rise`` stand in
``signoff/pending`` and the check lists them without failing. A timing path
through x1 stages is overestimated on rising outputs by about half and
underestimated on falling ones by 15 % to 19 %, so a path of alternating
edges comes out 14 % long at tt and 16 % at ss at FO4. ``csl2cmos_x1``
behind an x1 stage is also underestimated on its falling output and
overestimated on its rising one, so a path that ends in falling edges into
``csl2cmos_x1`` can come out short in STA. The table's own value at a linear
ramp whose slope matches the driver's slew thresholds, an ngspice run
outside the check, is 1.395 ns for the tt rise, so most of the error is the
shape of a CSL edge and not the threshold convention.

6 Sign-off
==========

``signoff run signoff/zolin.toml --only liberty,arcs,logic`` on the
Liberty files written at commit 949e00e passed liberty (77 of 77 items) and logic with the
specify blocks, and left arcs open on its 12 leakage items, which the
pending rows above cover. Every delay, slew and capacitance item of arcs
passed at tt and ss.
