.. ----------------------------------------------------------------------------
.. levels.rst    levels, noise margins and headroom of the x1 stage
.. ----------------------------------------------------------------------------

==========================================
Levels, noise margins and headroom of x1
==========================================

1 Circuit
=========

The x1 stage steers the current I of its cascoded source (M_P under M_C)
between the logic device M_L and the diode load M_D. With A low, all of I
flows in M_D and Y sits at V_OH. The bias slice holds V_OH of its replica at
V_REF = k·VDD, so V_OH follows VDD and not the process or temperature. With
A at V_OH, M_L takes most of I and Y falls to V_OL, which Gv sets. The
noise margins therefore rest on k and Gv, and the headroom of the current
source on VDD − V_OH.

The design values are read by the generator from
``zolin/design_values.toml``, which the design procedure writes
(Model of the x1 stage and its design, Section 3). The values that set the
levels are listed in the following table.

========  ==================  ======================================
quantity  value               drawn as
========  ==================  ======================================
k         0.72                V_REF after 7 of 25 equal rppd strips
Gv        5                   (W/L)_L / (W/L)_D
M_L       1.00 µm / 0.88 µm   two fingers of 0.50 µm around a Y strip
M_D       0.30 µm / 1.32 µm   one finger against the top of the NMOS
                              row, gate on Y
M_P       8 µm / 1 µm         two fingers, gate on VBP
M_C       2 µm / 0.13 µm      two fingers, gate on VBC
========  ==================  ======================================

M_L and M_D were 0.50 µm / 0.50 µm and 0.50 µm / 2.50 µm until the rows
under mismatch were run, which that stage missed (Section 6). The NMOS row
of the 10-site slice now reads source, M_L, Y, M_L, source, M_D, Y. The
Activ steps down to M_D's 0.30 µm in the strip before it, 0.07 µm (Gat.d)
ahead of its gate, and that strip is 0.41 µm wide so that its contact keeps
Cnt.c from the step. M_L's two gates are joined by a GatPoly bar of the
least width low over the row, and only a head around the A contact rises
to the contact height (Section 6.4).

2 Testbench
===========

``benches/levels.sp`` holds the extracted ``csl_bias_ref`` and extracted
x1 stages on one VDD. A source drives two x1 stages in series into the stage
under test, which is loaded by four x1 inputs, so that its input levels are
those that a stage drives. A second stage with the same load has its input
swept from 0 V to VDD in 1 mV steps for the transfer curve. A third stage
has its input at the driven V_OL and its output forced by a source. The
figures are defined in the following table.

==================  ==========================================================
figure              definition
==================  ==========================================================
``voh``             output of the stage under test with the source at 0 V
``vol``             output with the source at 0.72·VDD
``swing``           V_OH − V_OL
``vdd_minus_voh``   VDD − V_OH, judged by the row voh
``vil``, ``vih``    inputs where the gain of the swept stage falls through −1 and rises back through it
``vth``             input where the swept stage's output equals its input
``nm_h``, ``nm_l``  V_OH − V_IH and V_IL − V_OL
``gain_peak``       most negative gain of the transfer curve
``headroom``        V_knee − V_OH of the third stage, where V_knee is the forced output at which the stage's supply current has fallen by 5 % from its value at that stage's own V_OH
``voh_head``        V_OH of the third stage with its output free
==================  ==========================================================

The third stage reaches its forcing source through a resistor, 1 TΩ while
its own V_OH is read and 1 mΩ for the sweep, so the knee and V_OH of the
headroom are the same stage's. Under mismatch each stage draws its own
sample, and a knee of one stage against the V_OH of another would mix two
draws.

VDD, VBP and VBC are held while the output is forced, because lowering VDD
would lower the V_SG of M_P with it. The forced output is swept 0.1 V past
VDD, where the stack current has reversed, so that a knee exists even for
an output that already sits at VDD. A stage whose gain never reaches −1 has
no separate unity-gain points, and both are then taken at the steepest
point of its curve, the limit of the definition. Only a faulty stage takes
this path (Section 5).

3 Figures
=========

The figures of the extracted x1 stage are listed in the following table.
They come from the ``spec`` check of ``signoff run signoff/zolin.toml`` in
the signoff stage of ``.ci/run`` on a fresh clone of commit 4e8cc27, at tt
(1.2 V) and ss (1.08 V, rppd and wires at wcs). All voltages are in volts.

======  =======  =====  ======  ======  ======  ======  ======  ======  ======  ======  ========  =====
corner  temp     I µA   V_OH    V_OL    swing   VDD −   V_IL    V_IH    V_TH    NM_H    NM_L      head-
                                                V_OH                                              room
======  =======  =====  ======  ======  ======  ======  ======  ======  ======  ======  ========  =====
tt      -40 °C   17.66  0.8694  0.0560  0.8135  0.3306  0.4095  0.6227  0.5404  0.2468  0.3535    0.1197
tt      27 °C    14.52  0.8700  0.0626  0.8074  0.3300  0.3730  0.6015  0.5136  0.2685  0.3104    0.1161
tt      125 °C   11.07  0.8702  0.0716  0.7986  0.3298  0.3097  0.5617  0.4678  0.3085  0.2381    0.1119
ss      -40 °C   9.51   0.7828  0.0419  0.7410  0.2972  0.4369  0.6036  0.5338  0.1792  0.3950    0.1236
ss      27 °C    8.25   0.7834  0.0477  0.7357  0.2966  0.3989  0.5818  0.5061  0.2016  0.3512    0.1150
ss      125 °C   6.73   0.7845  0.0564  0.7282  0.2955  0.3332  0.5434  0.4586  0.2411  0.2769    0.1036
======  =======  =====  ======  ======  ======  ======  ======  ======  ======  ======  ========  =====

The worst value of each row against its limit is given in the following
table. The limits are the specification's.

==========  ==============  ============  ===========  ======
row         limit           worst         at           status
==========  ==============  ============  ===========  ======
voh         ≥ 0.20 V        0.2955 V      ss, 125 °C   met
swing       ≥ 0.50 V        0.7282 V      ss, 125 °C   met
nm_h        ≥ 0.10 V        0.1792 V      ss, -40 °C   met
nm_l        ≥ 0.10 V        0.2381 V      tt, 125 °C   met
headroom    ≥ 0.050 V       0.1036 V      ss, 125 °C   met
==========  ==============  ============  ===========  ======

NM_H is still smallest at ss and -40 °C, now 79 mV above its limit, where
the stage of 0.50 µm / 0.50 µm had 7 mV. The longer M_L lowers V_IH, and
V_OH, which the replica holds at V_REF, is unchanged within 0.3 mV. V_OH
moves by less than 2 mV over temperature at either corner, as the loop
intends. The peak gain of the transfer curve is −5.2 to −19.6.

4 Second calculation
====================

V_TH and the headroom were each compared once with a figure from the kit's
models on the schematic, in ``study/levels`` (results in
``study/levels/results.rst``), on the stage of 0.50 µm / 0.50 µm and
0.50 µm / 2.50 µm before the resize. There the schematic V_OH, V_TH and
knee agreed with that stage's extracted figures within 1 mV. The study was
not run again on the resized stage; its netlist is written from the CDL,
so a new run would take the new sizes.

* V_TH against Table I of the reference, V_TH − V_t = (V_OH − V_t)/sqrt(1 +
  Gv), with V_t the PSP threshold of M_L. Table I gives 0.843 to 0.953 of
  the simulated V_TH − V_t. M_D's lower threshold, which Table I does not
  model, accounts for most of the gap.
* The headroom against the square-law point at which M_P's V_SD falls to
  0.776 of its ``vdss`` (a 5 % loss of current). That figure is 0.971 to
  1.234 of the knee headroom.

Both lie inside the stated band of 0.70 to 1.30, which a factor of 2 would
leave. At V_OH, M_C sits 36 mV to 170 mV below its saturation voltage at
every corner-temperature and M_P 12 mV to 55 mV above its own, so the sum of
both saturation voltages exceeds VDD − V_OH everywhere, as review finding C1
states. The knee is set by M_P leaving saturation.

5 Faults
========

Two faults of the plan are planted by patches that a signoff run applies to
a copy of the project. Each must fail the row that is named for it, and the
figures below are from the ``faults`` check of the same run.

==============  ===============================================  ==========  ====================================
fault           planted                                          row         figure under the fault
==============  ===============================================  ==========  ====================================
md_diode_open   M_D's gate of csl_inv_x1 tied to VSS, in the     voh         VDD − V_OH of 0 V to 0.5 mV at six
                stage builder and the CDL                                    corner-temperatures
gv_inverted     (W/L)_L and (W/L)_D exchanged in the design      nm_h        −0.377 V to −0.321 V at six
                values and every CDL with an x1 body: M_L one                corner-temperatures
                finger of 0.50 µm / 2.20 µm, M_D 0.50 µm /
                0.44 µm
==============  ===============================================  ==========  ====================================

Both patches were drawn again for the resized NMOS row. On the stage
before the resize, the whole bench was also run by ``signoff sim`` on each
patched copy at tt and ss; that run was not repeated. Under md_diode_open the swing (1.04 V to 1.15 V) and both noise
margins still pass, and only voh and headroom fail, as finding R8 of the
design review expected. The replica of the bias slice keeps its diode in that
patch, because a replica with the same fault would hold the faulty stage at
V_REF as well. Under gv_inverted the gain of the curve peaks at −0.25 to
−0.69, the swing falls to 2 mV to 5 mV and NM_H is negative, while NM_L
stays positive because the steepest point lies near the top of the input
range.

6 Mismatch
==========

6.1 The kit's mismatch and the rows
-----------------------------------

The kit's ``cornerMOSlv.lib`` has a section with mismatch for each corner
(``mos_tt_mismatch``, ``mos_ss_mismatch``). In it every instance of
``sg13_lv_nmos`` and ``sg13_lv_pmos`` whose ``mm_ok`` is 1, the default,
draws its own Gaussian sample of four parameters: a threshold shift
``delvto`` with a sigma of 3.9 mV·µm (NMOS) or 2.2 mV·µm (PMOS) over the
square root of the gate area, a mobility factor ``factuo`` with 0.5 % or
0.33 % over the same root, and W and L with 4 nm and 2 nm. The sections
``res_wcs_mismatch`` and ``cap_wcs_mismatch`` give the rppd strips their
own draws of sheet resistance, width and length, and the capacitors of
their capacitance per area. A seed fixes every draw of a run.

The five rows under mismatch of the specification (voh_3sigma,
swing_3sigma, nm_h_3sigma, nm_l_3sigma and headroom_3sigma) run the levels
bench of Section 2 on 30 seeds at tt and ss, -40 and 125 °C. signoff writes
one deck per seed with the mismatch sections in place of the nominal
ones, so every device of the bias slice, the drivers, the stage under test,
its loads and the swept stage draws its own sample, and it judges the mean
less three sample sigmas of the 30 figures against the nominal row's
limit.

6.2 Figures of the drawn stage
------------------------------

The figures below are from the ``spec`` check of the same run as
Section 3. signoff reports each row at each point as the pair of the mean
less and plus three sample sigmas, from which
``python3 study/mismatch/trial.py build/signoff/zolin/spec/values.csv -``
gives the mean, the sigma and the mean less 3.9 sample sigmas. All
voltages are in volts and sigmas in mV.

==============  ==========  ======  =====  =======  ========  =======
figure          point       mean    σ      mean     mean      limit
                                            − 3σ     − 3.9σ
==============  ==========  ======  =====  =======  ========  =======
vdd_minus_voh   tt -40 °C   0.3340  13.40  0.2938   0.2818    ≥ 0.20
vdd_minus_voh   tt 125 °C   0.3333  13.76  0.2921   0.2797    ≥ 0.20
vdd_minus_voh   ss -40 °C   0.3006  12.65  0.2626   0.2512    ≥ 0.20
vdd_minus_voh   ss 125 °C   0.2989  13.01  0.2599   0.2482    ≥ 0.20
swing           tt -40 °C   0.8102  12.64  0.7722   0.7609    ≥ 0.50
swing           tt 125 °C   0.7953  12.83  0.7568   0.7453    ≥ 0.50
swing           ss -40 °C   0.7377  12.03  0.7016   0.6908    ≥ 0.50
swing           ss 125 °C   0.7249  12.23  0.6882   0.6772    ≥ 0.50
nm_h            tt -40 °C   0.2443  11.25  0.2106   0.2005    ≥ 0.10
nm_h            tt 125 °C   0.3061  11.33  0.2721   0.2619    ≥ 0.10
nm_h            ss -40 °C   0.1769  10.57  0.1452   0.1357    ≥ 0.10
nm_h            ss 125 °C   0.2388  10.70  0.2067   0.1970    ≥ 0.10
nm_l            tt -40 °C   0.3530  3.95   0.3411   0.3376    ≥ 0.10
nm_l            tt 125 °C   0.2375  4.14   0.2250   0.2213    ≥ 0.10
nm_l            ss -40 °C   0.3944  3.96   0.3825   0.3789    ≥ 0.10
nm_l            ss 125 °C   0.2762  4.15   0.2638   0.2600    ≥ 0.10
headroom        tt -40 °C   0.1189  9.53   0.0903   0.0817    ≥ 0.05
headroom        tt 125 °C   0.1110  9.32   0.0831   0.0747    ≥ 0.05
headroom        ss -40 °C   0.1227  9.91   0.0929   0.0840    ≥ 0.05
headroom        ss 125 °C   0.1028  9.09   0.0755   0.0673    ≥ 0.05
==============  ==========  ======  =====  =======  ========  =======

Every row is met at both bounds. The smallest margins are NM_H at ss and
-40 °C, 0.145 V at three sigmas and 0.136 V at 3.9 sigmas against 0.10 V,
and the headroom at ss and 125 °C, 0.076 V and 0.067 V against 0.050 V.

Thirty samples leave the sample mean and sigma themselves uncertain: the
mean less three sample sigmas scatters about the true mean less three
sigmas by about 0.43 σ, so a design exactly at the limit passes about half
the time, and the fixed seeds freeze which half (ZOLIN design review,
Section 4, finding D2). The sizes were therefore chosen so that every row
holds at the mean less 3.9 sample sigmas, a bound that the true mean less
three sigmas exceeds with about 95 % confidence. The figure of the row
stays the specification's mean less three sample sigmas.

6.3 Candidates
--------------

The stage of 0.50 µm / 0.50 µm missed nm_h_3sigma with 0.0777 V at ss and
-40 °C, the figure that the ZOLIN mismatch trial had found. M_L of the
receiving stage gives most of the spread, and a longer M_L also lowers
V_IH. The 10-site slice leaves the NMOS row 4.59 µm of Activ and gate
between its margins, and M_L no wider than 0.50 µm (ZOLIN design review,
Section 4, finding D1). Candidates were therefore tried in the netlist
before any was drawn: ``study/mismatch/trial.py`` takes the decks and the
extracted cells that ``signoff sim`` writes for the levels, spike and
static benches, puts a candidate's M_L and M_D in place of the drawn ones
in ``csl_inv_x1`` and in the bias slice's replica, and runs the decks
again, each seed in its own folder with one ngspice thread. It also runs
a chain and a ring of x1 stages on the rated load for the delay, and the
C_EQ deck of ``study/spike`` for C_CS / (C_EQ + C_CS). The candidates and
their figures are in ``study/mismatch/results.rst``; the following table
gives the figures that decided. The trial ran on the extracted cells of the
drawn stage, so ``single_050`` carries that stage's wiring and takes its
draws in another order than signoff's run of the former cell, and its NM_H
less three sample sigmas reads 0.0817 V there.

===============  ======  ======  ========  ========  =============  =======  ======  ===========  =============
candidate        NM_H    NM_H    headroom  headroom  slice          spike    static  delay, tt    C_CS /
                 − 3σ    − 3.9σ  − 3σ      − 3.9σ    current µA     worst    spread  27 °C, ps    (C_EQ + C_CS)
                                                                                     fall / rise  fo1, rise
===============  ======  ======  ========  ========  =============  =======  ======  ===========  =============
single_050       0.0817  0.0737  0.0878    0.0823    6.43 to 17.49  0.251 I  2.08 %  568 / 698    0.0294
single_054       0.0892  0.0814  0.0909    0.0855    6.00 to 16.34  0.252 I  2.06 %  640 / 775    0.0277
folded_070       0.1211  0.1140  0.0717    0.0659    8.84 to 23.81  0.286 I  2.66 %  747 / 745    0.0229
folded_063_gv6   0.1321  0.1250  0.0750    0.0692    8.26 to 22.30  0.317 I  2.49 %  719 / 729    0.0235
folded_082_d030  0.1578  0.1485  0.0826    0.0744    6.03 to 15.91  0.414 I  2.10 %  1115 / 1048  0.0244
folded_080_d030  0.1586  0.1493  0.0826    0.0744    6.03 to 15.91  0.421 I  2.10 %  1088 / 1026  0.0248
folded_090_d030  0.1443  0.1349  0.0783    0.0701    6.60 to 17.34  0.366 I  2.09 %  1139 / 1064  0.0235
folded_088_d030  0.1432  0.1337  0.0773    0.0691    6.73 to 17.66  0.369 I  2.10 %  1096 / 1028  0.0239
===============  ======  ======  ========  ========  =============  =======  ======  ===========  =============

Three limits bind together. NM_H under mismatch asks for a larger and
longer M_L. The window of bias_current, at most 20 µA at tt and -40 °C
where the former stage drew 17.5 µA, holds (W/L)_D within about 14 % of its
former 0.20, and Gv then holds (W/L)_L near 1. Two fingers of M_L of that
W/L need 1.76 µm of gate, and an M_D of 0.50 µm width with that W/L
another 2.2 µm, which the 10-site row has no room for; an eleventh site
breaks the area goal. M_D of 0.30 µm, the least width that holds a
contact, needs 1.32 µm. The two-finger candidate with M_D as wide as M_L
met every row under mismatch and was drawn first, and the drawn cell then
drew 23.8 µA at tt and -40 °C (design review, M3). The drawn M_L of two
fingers of 0.50 µm / 0.88 µm and M_D of 0.30 µm / 1.32 µm keep Gv at 5 and
the slice current within 1 % of the former stage's at tt and -40 °C.

The price is speed. The input of an x1 stage is now about 0.9 µm² of gate
instead of 0.25 µm², so the rated load of four inputs and 2 fF is about
twice the former, and the delay of an x1 stage on it rises by a factor of
1.5 (rising output) to 1.9 (falling output) at tt and 27 °C
(``study/mismatch/results.rst``). k and the bias loop are unchanged, and
the replica's M_L and M_D follow the stage's. Gv stays 5, because the rows
do not ask for more: a Gv of 6.1 gave NM_H more margin but raised the
falling spike at fan-out one to 0.41 I against 0.5 I.

6.4 The input's coupling to VBP
-------------------------------

As the generator first drew it, the resized M_L joined its two gates by a
GatPoly bar at the height of the gate contact, under the ends of M_P's
gates. The extracted wiring capacitance from A to VBP rose from 0.051 fF
to 0.144 fF per slice, and the vbp bench, where 400 inputs ramp in 100 ps, then moved
the static slices' current by 12.9 % against the limit of 12 %
(``doc/quiet.rst``, Section 4). The bar is now drawn at the least GatPoly
width low over the NMOS row, and only a head around A's contact rises to
the contact height; the capacitance is 0.089 fF and the figure 9.9 %.

7 Not run
=========

The fast corner and the temperatures of make proof (0 and 85 °C) are not
run, and make proof is not written, so the faults cold_only and hot_only
stay on the pending list. The rows under mismatch run at -40 and 125 °C
only, as the specification names, and no other figure runs under
mismatch. The mismatch of the bias rows themselves is judged through the
levels rows (design review, B4). The candidates were not drawn, except the
two of Section 6.3 that were, and their figures come from the netlist with
the drawn stage's wiring.
