.. ----------------------------------------------------------------------------
.. bias.rst    csl_bias_ref datasheet
.. ----------------------------------------------------------------------------

===================================
csl_bias_ref replica bias datasheet
===================================

``csl_bias_ref`` sets the two bias lines of a block. VBP is the gate of every
slice's current source M_P and VBC the gate of every cascode M_C. A replica
x1 stage with its input at VSS is held by an amplifier so that its output
RO, which is V_OH, sits at V_REF = 18/25 VDD. Every slice mirrors the same
lines with an M_P of the replica's length, so every slice sits near V_REF
too. One bias slice serves a block, and the lines reach the other rows
through the tap columns (doc/template.rst). Three pull devices, off in
operation, bring a line of 400 slices in from either rail after power-up.

1 Circuit
=========

The devices are listed in the following table. The schematic is
``cdl/csl_bias_ref.cdl``, and the layout is drawn by ``zolin/bias.py`` from
the same values (``zolin/design_values.toml``, sections ``bias`` and
``start_up``).

==========  ============  ============================  ====================================================
device      type          W / L (µm), fingers           role
==========  ============  ============================  ====================================================
XR1-XR25    rppd          0.50 / 5.00 each              divider; V_REF after XR7, taps NT6 and NB1 either side
MRP         sg13_lv_pmos  8 / 1, 2                      replica M_P, gate VBP
MRC         sg13_lv_pmos  2 / 0.13, 2                   replica M_C, gate VBC
MRL, MRD    sg13_lv_nmos  1 / 0.88, 2; 0.3 / 1.32       replica M_L (gate at VSS) and M_D, output RO
MN1         sg13_lv_nmos  3.64 / 1, 8                   amplifier input on RO, drain D1
MN2         sg13_lv_nmos  4 / 1, 8                      amplifier input on VREF, drain VBP
MP1, MP2    sg13_lv_pmos  4 / 1, 2 each                 mirror load, diode on D1, output VBP
MT          sg13_lv_nmos  4 / 1, 8                      amplifier tail on NC, about I
MNR         sg13_lv_nmos  0.5 / 10                      reference current from V_REF into QR, about I/4
MPR, MPC    sg13_lv_pmos  2 / 1; 4 / 1, 2               diode on QR, and its copy of twice into NC
MNC         sg13_lv_nmos  2 / 1, 4                      diode on NC, about I/2
MNV, MPV    nmos, pmos    12 / 1, 24; 0.9 / 0.26, 3     VBC sink of about 3I and the VBC diode
MDA, MDB    sg13_lv_nmos  1 / 1, 2; 1 / 1.5, 2          pull-down comparator, RO against NB1 (17/25 VDD)
MDT         sg13_lv_nmos  0.5 / 1                       its tail on NC
MDM, MDO    sg13_lv_pmos  1 / 1 each                    its mirror, output DNS, high while RO is below NB1
MDI, MDJ    pmos, nmos    1 / 0.5; 0.3 / 2              inverter from DNS to DNY
MDL, MDP    sg13_lv_pmos  0.3 / 1; 0.3 / 0.5            slow pull-up of DNG, MDL on QR
MDN         sg13_lv_nmos  0.5 / 0.5                     fast pull-down of DNG
MDC, MDK    pmos, nmos    3 / 3; 1.5 / 0.5, 3           capacitor from DNG to VDD, and the VBP pull-down
MUA, MUB    sg13_lv_nmos  1 / 1.5, 2; 1 / 1, 2          pull-up comparator, RO against NT6 (19/25 VDD)
MUT         sg13_lv_nmos  0.5 / 1                       its tail on NC
MUM, MUO    sg13_lv_pmos  1 / 1 each                    its mirror, output UPS, high while RO is above NT6
MUS, MUR    pmos, nmos    1 / 1; 1 / 0.84, 2            coarse sense, UPC high while the line current is above about 2 I
MUP, MUQ    sg13_lv_pmos  1 / 0.5 each, in series       NOR of UPS and UPC, fast pull-up of UPG
MUN, MUG    sg13_lv_nmos  0.5 / 0.5 each, in parallel   NOR of UPS and UPC, slow pull-down of UPG through MUL
MUL         sg13_lv_nmos  0.5 / 4                       limiter on NC
MUC, MUK    nmos, pmos    2 / 4, 4; 2.5 / 0.5           capacitor from UPG to VSS, and the VBP pull-up
MVS, MVR    pmos, nmos    0.3 / 0.52; 0.5 / 1.5         VBC pull-down detector, a copy of MPV against NC
MVP, MVN    pmos, nmos    0.5 / 0.5; 0.3 / 2            inverter on VCG
MVK         sg13_lv_nmos  0.5 / 0.5                     VBC pull-down
MCP         sg13_lv_pmos  12 / 8, 3                     VBP decoupling to VDD
MCC         sg13_lv_pmos  3.48 / 2                      VBC decoupling to VDD
==========  ============  ============================  ====================================================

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
zero while VBP sits near VDD after power-up, and the loop then cannot move a
long line. MNR carries 0.25 I at tt and 27 °C and at ss and 125 °C, so NC
follows the slice current over the corners closely enough for the tail and
the VBC diode.

VBC is one PMOS gate-source voltage of the diode MPV below VDD. MPV's three
fingers carry 3I at the current density that the single finger of the former
slice carried at I, so VBC keeps its value, and the diode's conductance,
which sets how fast the VBC line settles, is three times larger.

1.2 Start-up
------------

Three pull devices act only while a line is far from its operating point,
each through a slow inverter that turns it on after about 0.1 µs and off
within a few nanoseconds, so short disturbances never reach them.

The two VBP pull devices are switched by comparators of RO against the
divider taps one strip either side of V_REF. RO rises with the line current
at the replica's diode, so RO above NT6 (19/25 VDD) means the current is
too high and VBP too low, and RO below NB1 (17/25 VDD) means the opposite.
Each comparator is an NMOS pair on an NC tail under a PMOS mirror. The RO
half of the pull-up's pair and the tap half of the pull-down's are 1.5 µm
long against 1 µm, which moves each trip a further 10 mV or so from the
operating point. A comparison of two voltages on a matched pair sets the
trip far more precisely than the ratio of two small current copies
(design review, row F1).

==============  ==========================================  ===========================
pull device     acts while                                  slow edge set by
==============  ==========================================  ===========================
MDK, VBP down   RO is below NB1, the line current below     MDL on QR charging MDC and
                about 0.82 I                                DNG
MUK, VBP up     RO is above NT6, the line current above     MUL on NC discharging MUC
                about 1.17 I, or the line current is        and UPG
                above about 2 I (MUS against MUR)
MVK, VBC down   the copy of the VBC diode in MVS is below   MVN, 0.3 µm / 2 µm
                MVR's current, a sixth of the diode's
==============  ==========================================  ===========================

After a fast ramp the taps and fill hold VBC near VDD, so the replica's
cascode is off, RO stays low and the pull-up's comparator cannot see a low
VBP. The coarse sense MUS, a copy of the line current on VBP, covers that
time. Its trip of about 2 I stays far from the operating point under any
mismatch, and its output joins the comparator's in a NOR on UPG.

MDC holds DNG at VDD and MUC holds UPG at VSS during a fast VDD ramp, so
both VBP pull devices start on and the detectors release them once they
have settled.

2 Design choices
================

The choices were made on the schematic with ``study/start/run.sh VARIANT``,
which runs the bias bench of ``benches/bias.sp`` on a scratch copy of the
tree with a variant of ``study/bias/netlist.py`` as ``csl_bias_ref``, and
prints the settling of VBP and of VBC apart. The candidates are listed in
the following table, each run on commit 964cf05 (``study/start/results.rst``
holds the runs). Every figure is on the bench's 400-slice line with the
rule's fill, the worst of the six corner-temperatures. A start is the time
from the end of the VDD ramp until VBP and VBC stay within 7 mV of their
final values (``benches/bias_measure.py``). The run ends 5 µs after the
ramp, and a line still moving in its last 1 µs is given the whole 5 µs.

==========================  ====================================  ==========  ==========  ==============
variant                     change                                VBP (µs)    VBC (µs)    supply (µA)
==========================  ====================================  ==========  ==========  ==============
``former``                  the slice before this change          over 5      over 5      36.1 to 73.4
``b_min``                   tail and VBC sink from V_REF, the     0.99        1.31        39.5 to 84.1
                            trial's pull devices
``b_robust``                ``b_min`` with the amplifier at       0.70        1.30        43.2 to 93.7
                            twice the current
``b_robust_vbc2``           ``b_robust`` with the VBC sink at 2I  0.50        0.69        50.0 to 111.4
``reviewed``                ``b_robust`` with the VBC sink at     0.45        0.48        57.1 to 129.5
                            3I, pull devices of drawable widths
                            and starved inverters
``reviewed_robust_trips``   ``reviewed``, current sense sized     1.33        0.49        56.8 to 128.7
                            for trips at 1.5 I and 0.5 I
``weak_inverters``          ``reviewed`` with the trial's slow    1.02        0.52        56.9 to 129.1
                            inverters and no limiters
``chosen``                  ``reviewed`` with comparators of RO   0.70        0.53        59.4 to 133.9
                            against the taps, the coarse sense
                            and a third MCP finger
``chosen_vbc2``             ``chosen`` with the VBC sink at 2I    0.73        0.70        52.5 to 116.2
``chosen_single_tail``      ``chosen`` with the former amplifier  0.94        0.54        55.7 to 124.4
==========================  ====================================  ==========  ==========  ==============

The tail from V_REF is what brings a long line in at all: from VSS,
``former`` takes 3.0 µs to 3.7 µs at -40 °C and does not settle within
5 µs at 27 °C and 125 °C. Three times the VBC sink brings VBC in below
1 µs with margin. The ``reviewed`` design is the fastest, but its VBP
pull-up conducts at the operating point in up to 4 of 30 mismatch samples
at a corner-temperature (design review, row F1), and sizing its current
copies for wider trips makes the start miss 1 µs. The comparators of
``chosen`` cost about 0.25 µs of the worst VBP start, 0.70 µs against
0.45 µs, and keep every sampled trip clear of the operating current
(Section 5.3). The former amplifier would leave 6 % of margin at ss and
125 °C, so it stays doubled.

The supply current of the slice is the price. Against the former slice it
rises from 36.1 µA to 59.4 µA at ss and 125 °C and from 73.4 µA to
133.9 µA at tt and -40 °C (Section 4). On a block of 400 x1 slices, 7.1 mA
at tt and -40 °C, that is 0.9 % more supply. Most of it is the VBC sink at
3I and the tail at I. A VBC sink of 2I would save about I, 6.9 µA to
17.7 µA, for a slower start (``chosen_vbc2``).

3 Layout
========

The slice is 335 sites (160.80 µm) wide and 1013.04 µm² in area, by
``python -m zolin.build report``. Each block is drawn by a function of its
own in ``zolin/bias.py``, left to right: ``replica``, the stage builder's
x1 stage; ``amplifier``, MN1 and MN2 with MP1 and MP2 over them and MT past
a substrate tie; ``reference``, MNC and MNV on one NC gate bar that runs on
from MT, split by a substrate tie for LU.b, and MNR with MPR and MPC over
it; the detectors ``vbp_pull_down``, ``vbp_pull_up`` and ``vbc_pull_down``,
each followed by a substrate tie; ``decoupling``, two MCP fingers on either
side of MP1 and MP2, a third beside MCC, and MCC; ``divider``, five stacks
of rppd strips over the NC row; and ``ties``, the substrate ties between
blocks and the NWell tie along the VDD rail.

The detectors are drawn like standard cells. Each inverter's PMOS sits over
its NMOS, their gates share one poly contacted between the bands, and each
comparator's mirror sits over its pair. Nodes reach the next stage on
Metal1 between the bands, over strips strapped no higher than the LOW
track. Each pull device's gate is joined to its capacitor's through the
capacitor's channel by one Metal1 strap.

Nets cross the cell on Metal2 at two heights in the NMOS band and on one
track each over the PMOS band (RO, NT6, V_REF, QR, NB1, NC and the two pull
gates), and Metal3 risers join them and reach the VBP and VBC lines. No
Metal4 is used, so the tap stripes of a neighbouring column pass
undisturbed. The cell has no signal pins. Its LEF states SYMMETRY X Y. The
divider's VSS end drops onto a source strap of the NC row below it.

4 Figures
=========

The rows of the bias bench (``benches/bias.sp``, measured by
``benches/bias_measure.py``) run on the extracted netlists of
``csl_bias_ref``, ``csl_inv_x1``, ``csl_tap`` and the fill cells at both
locked corners and three temperatures. The bench's 400-slice line holds the
80 taps and the 167 ``csl_fill_8`` that the decoupling rule asks for
(doc/template.rst, Section 4.5), and one each of ``csl_fill_1``,
``csl_fill_2`` and ``csl_fill_4`` as in ``benches/vbp.sp``. A line of one
slice holds no tap or fill. The figures below are from ``signoff sim
signoff/zolin.toml bias``, run by ``study/linecap/run.sh`` on commit
7a41b93. VBP and VBC are the operating points of the 400-slice line from the
same run.

=======================  ==========  ==========  ==========  ==========  ==========  ==========
row                      tt -40 °C   tt 27 °C    tt 125 °C   ss -40 °C   ss 27 °C    ss 125 °C
=======================  ==========  ==========  ==========  ==========  ==========  ==========
bias_current (µA)        17.66       14.51       11.04       9.54        8.26        6.73
bias_voh_error, same     5.5         5.7         6.6         5.8         6.1         7.1
VDD (mV)
bias_voh_error, VDD      -7.9        -7.9        -7.5        -7.1        -6.8        -6.3
5 mV lower (mV)
bias_start (µs)          0.041       0.048       0.064       0.063       0.063       0.079
bias_start_block (µs)    0.298       0.405       0.659       0.362       0.455       0.670
bias_overshoot           0.097       0.075       0.057       0.072       0.054       0.038
bias_ringing             0           0           0           0           0           0
bias_supply_ua (µA)      133.9       111.5       89.8        79.9        69.6        59.4
VBP (V)                  0.612       0.641       0.711       0.502       0.530       0.594
VBC (V)                  0.248       0.287       0.356       0.203       0.230       0.283
=======================  ==========  ==========  ==========  ==========  ==========  ==========

The limits are the specification's: bias_current 5 µA to 20 µA,
bias_voh_error within ±10 mV, bias_start and bias_start_block at most
1 µs, bias_overshoot at most 0.2 and bias_ringing at most 0.02. The worst
block start, 0.670 µs, is the 10 µs ramp from VSS at ss and 125 °C, which
leaves 33 % of margin. The narrow fills moved no block start in the table by more than 2 ns
against the bench without them (commit 964cf05).

4.1 Line capacitance
--------------------

``python -m zolin.linecap`` reruns the netlist of each bench deck that
signoff wrote with two steps in place of the bench's runs. The bench's own
drive puts 0.14 pC on VBP in 100 ps, and a second drive of the same shape
puts it on VBC. The line capacitance is that charge over the move of the
line 1 ps after the pulse. The hand sum is the count of each cell on the
line, as the bench computes it, times that cell's capacitance from an AC
run at 1 MHz of one extracted cell, with the line under test driven and the
other held at the bench's operating point. The bias slice is counted once.
The comparison is given in the following table, from ``study/linecap/run.sh``
on commit 7a41b93.

==========  =======  ====  ============  ============  =======
corner      temp     line  bench (pF)    hand (pF)     ratio
==========  =======  ====  ============  ============  =======
tt          -40 °C   VBP   43.80         47.92         0.914
tt          -40 °C   VBC   13.44         13.48         0.997
tt          27 °C    VBP   42.04         46.82         0.898
tt          27 °C    VBC   13.25         13.31         0.996
tt          125 °C   VBP   39.63         45.13         0.878
tt          125 °C   VBC   12.98         13.06         0.994
ss          -40 °C   VBP   40.85         44.30         0.922
ss          -40 °C   VBC   13.01         12.97         1.003
ss          27 °C    VBP   39.01         43.19         0.903
ss          27 °C    VBC   12.81         12.79         1.002
ss          125 °C   VBP   36.62         41.61         0.880
ss          125 °C   VBC   12.53         12.55         0.998
==========  =======  ====  ============  ============  =======

Every ratio is within the 20 % that the comparison allows. The terms of the
hand sum at tt and 27 °C are listed in the following table.

==================  =====  ================  ================
cell                count  VBP (fF each)     VBC (fF each)
==================  =====  ================  ================
``csl_inv_x1``      400    77.84             3.50
``csl_tap``         80     47.09             69.33
``csl_fill_8``      167    68.24             36.78
``csl_fill_4``      1      46.47             0.56
``csl_fill_2``      1      0.28              0.26
``csl_fill_1``      1      0.15              0.14
``csl_bias_ref``    1      477.51            219.00
==================  =====  ================  ================

The fill adds 11.4 pF to VBP and 6.1 pF to VBC. The bench reads VBP 8 % to
12 % below the hand sum, and most of the gap is the slices' own share over
the 100 ps of the step. An AC run of the same cells deck at 1 GHz, at tt
and 27 °C only and not part of ``run.sh``, gave 68.0 fF for one slice in
place of 77.8 fF, which brings the hand sum to 43.6 pF against the bench's
42.04 pF. ``tests/test_linecap.py`` holds the table above to the 20 %.

5 Starts beyond the bench
=========================

``study/start/run.sh cases`` runs ``study/start/cases.py`` on the decks and
extracted cells that ``signoff sim signoff/zolin.toml bias`` writes, on the
same line of 400 slices, 80 taps and 167 fills. The figures below are from
that command on commit 964cf05, whose output is copied into
``study/start/results.rst``.

5.1 Paused ramps
----------------

A DC sweep of VDD from 0 V finds each detector's threshold, the supply at
which its pull device's gate crosses half of VDD. VDD then ramps at the
bench's slope (full scale in 10 ns or in 10 µs), stops for 10 µs at the
threshold, and completes. Every threshold from 0.1 V up is paused at, and
so are 0.6 VDD and 0.8 VDD, with VBP and VBC left free. The start is taken
from the end of the ramp as in the bench.

The thresholds and the longest start at each corner-temperature are
listed in the following table. All 58 starts are within 1 µs, the longest
0.749 µs, and none is a listed miss.

=============  ====================================  ======================  ==============  ==============
corner, temp   thresholds (V)                        longest, 10 ns ramp     longest, 10 µs  bench's block
                                                     (µs), at pause          ramp (µs)       start (µs)
=============  ====================================  ======================  ==============  ==============
tt, -40 °C     0.104, 0.115, 0.171, 0.328            0.322, 0.328 V          0.000           0.297
tt, 27 °C      0.129, 0.148, 0.263                   0.429, 0.263 V          0.000           0.403
tt, 125 °C     0.154                                 0.685, 0.154 V          0.000           0.659
ss, -40 °C     0.104, 0.200, 0.392                   0.443, 0.6 VDD          0.000           0.362
ss, 27 °C      0.104, 0.136, 0.337                   0.475, 0.6 VDD          0.000           0.455
ss, 125 °C     0.116, 0.159, 0.221                   0.749, 0.221 V          0.039           0.670
=============  ====================================  ======================  ==============  ==============

A pause lets the line settle at the paused supply, so a start after the
slow ramp is short; after the fast ramp the line last settled at a low
supply, and the longest start is at most 0.09 µs longer than the bench's.

5.2 Mismatch
------------

The bench's four block starts run on 30 samples of the kit's mismatch
models (seeds 1 to 30) at ss and 125 °C and at tt and -40 °C. Every device
of the bias slice draws its own sample. The 400 slices of the line are one
sampled slice whose line currents are repeated, which is what a line of
many slices averages to. The same decks without mismatch give the bench's
own figures to 1 ns, which checks that the study's decks are the bench's.

The longest starts are listed in the following table. None of the 240
starts misses 1 µs, but the longest at ss and 125 °C, 0.959 µs, leaves
only 4 % of margin, against 33 % without mismatch.

=============  ===============  ====================================  ===========
corner, temp   nominal (µs)     longest of 120 starts (µs)            misses
=============  ===============  ====================================  ===========
ss, 125 °C     0.670            0.959, seed 21, 10 ns ramp from VDD   0
tt, -40 °C     0.297            0.388, seed 13, 10 ns ramp from VDD   0
=============  ===============  ====================================  ===========

The nominal decks of the study gave each of the bench's eight block
starts at these corners to 1 ns (for example 0.650 µs, 0.587 µs, 0.670 µs
and 0.307 µs at ss and 125 °C).

The same starts on the schematic (``study/start/run.sh chosen mismatch``)
give 1.030 µs at ss and 125 °C on seed 14 after the 10 ns ramp from VDD,
a listed miss, and at most 0.411 µs at tt and -40 °C. In that run VBP
passes its final value while the pull-down still acts and returns at the
loop's own slow rate (design review, row F4; ``study/start/results.rst``,
Section 3).

5.3 Trips
---------

With VBP forced from VDD down to 0 V on a line of one slice, the line
current at which each VBP pull device's gate crosses half of VDD is taken
as a share of the operating current of the same sample, nominal and on 30
samples at each of the six corner-temperatures. The project asks each trip
to stay 5 % clear of the operating current, which is wider than the
current step that the ±10 mV of bias_voh_error allows at the replica's
diode (about 3 %), in every sample and at the mean less (or plus) 4.5
sample sigmas.

The trips are listed in the following table. Every one of the 180
samples is clear: no pull-up trips below 1.115 I and no pull-down above
0.871 I. At the mean less 4.5 sample sigmas the pull-up reaches 1.026 I
to 1.049 I at the three ss temperatures, which are the study's three
listed misses; it stays above I, but inside the 5 % that the study asks
(design review, row F3). The offset of RO from V_REF over the samples is
-0.1 mV to 12.6 mV.

=============  ==========  ==========  ================  ================
corner, temp   nominal     nominal     pull-down, mean   pull-up, mean
               pull-down   pull-up     plus 4.5 sigmas   less 4.5 sigmas
=============  ==========  ==========  ================  ================
tt, -40 °C     0.824 I     1.169 I     0.918 I           1.058 I
tt, 27 °C      0.831 I     1.174 I     0.925 I           1.060 I
tt, 125 °C     0.834 I     1.169 I     0.917 I           1.074 I
ss, -40 °C     0.800 I     1.172 I     0.935 I           1.026 I (miss)
ss, 27 °C      0.810 I     1.170 I     0.933 I           1.034 I (miss)
ss, 125 °C     0.818 I     1.170 I     0.920 I           1.049 I (miss)
=============  ==========  ==========  ================  ================

The same run on the ``reviewed`` design, on the schematic, gives the
pull-up 0.993 I in its worst sample (ss and -40 °C) with RO down to
22.7 mV below V_REF, and 18 listed misses, which is row F1 again.

5.4 Fast corner
---------------

The plan asks the loop to start at ss and ff at -40 °C and 125 °C, and the
locked corners are tt and ss. ``study/start/run.sh fast`` reruns the
bench's decks of tt at -40 °C and 125 °C, on the same extracted cells,
with the kit's mos_ff, res_bcs, cap_bcs and dio_ff and VDD at 1.32 V, and
measures them with ``benches/bias_measure.py``. The figures below are from
that command on commit 964cf05.

=======================  ==========  ==========
row                      ff -40 °C   ff 125 °C
=======================  ==========  ==========
bias_current (µA)        28.08       16.43
bias_voh_error (mV)      -8.8, 5.2   -8.4, 6.4
bias_start (µs)          0.033       0.059
bias_start_block (µs)    0.253       0.568
bias_overshoot           0.119       0.082
bias_ringing             0           0
bias_supply_ua (µA)      204.5       128.5
VBP (V)                  0.726       0.832
VBC (V)                  0.302       0.439
=======================  ==========  ==========

Every start is within 1 µs and the loop is stable on both lines. The slice
current at ff and -40 °C, 28.1 µA, is above the 20 µA window, which the
specification runs only at tt and ss (design review, row B5).

6 Hand calculation
==================

Each rppd strip is 5 µm long and 0.512 µm wide in the model (0.5 µm drawn
plus twice its 6 nm widening), or 9.77 squares. At 260 Ω per square (res_typ)
with 70 Ω at each head, a strip is 2.68 kΩ and the divider 67.0 kΩ, which
draws 17.9 µA at 1.2 V. At res_wcs (286 Ω per square) and 1.08 V it is
73.3 kΩ and 14.7 µA. The strips are equal, so V_REF is 18/25 VDD whatever
the sheet resistance, 0.8640 V at tt and 0.7776 V at ss. The bench prints
0.864 V and 0.7776 V. The taps NT6 and NB1 sit 0.04 VDD either side, 48 mV
at tt and 43 mV at ss.

The slice draws the replica current I, I/4 in MNR and MPR, I/2 in MPC and
MNC, I in the tail and 3I in the VBC branch, 5.75 I in all, plus the
divider, the two comparator tails (I/8 each, 0.25 I together), the coarse
sense MUS (I/8, which MUR can sink) and the VBC detector (MVR, I/12),
6.21 I in all. With I from the row bias_current this gives 108.0 µA at tt
and 27 °C against 111.5 µA simulated, and 56.5 µA at ss and 125 °C
against 59.4 µA. Both would show a factor of 2 in the divider or in a
mirror ratio.

The inverters are not all off. An operating point of the schematic at tt
and 27 °C, with ammeters in the inverters' drains (a probe deck, not
kept), gives 1.74 µA in MDJ, whose gate sits at the comparator's low
output of 0.48 V, and 0.68 µA in MUN through MUL, whose gate UPS sits at
0.53 V, and no more than 1 nA in the others. With these the hand figure
is 110.4 µA against 111.5 µA.

7 Open items
============

The bias rows run without mismatch; the levels rows under mismatch draw a
sample for every device of the bias slice as well (``doc/levels.rst``,
Section 6). The mismatch starts and the trips of Section 5 run in
``study/start`` and not in CI. At the mean less 4.5 sample sigmas the
VBP pull-up's trip is 1.026 I to 1.049 I at ss, inside the 5 % that the
study asks, which stands in ``signoff/pending`` (design review, row F3).
The longest start under mismatch, 0.959 µs at ss and 125 °C, leaves 4 %
of margin on the extracted cells, and one start on the schematic takes
1.030 µs, which also stands in ``signoff/pending`` (row F4). The fast corner is not run in CI; Section 5.4 runs it in
``study/start``, where the slice current reaches 28.1 µA at -40 °C, above
the 20 µA window (design review, row B5). VBP cycles at ss and -40 °C while VDD pauses
below the corner supply, which is not fixed (design review, row F2).
