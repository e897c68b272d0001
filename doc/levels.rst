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
``zolin/design_values.toml``, which is written by hand until the design
procedure of the model module writes it. The values that set the levels
are listed in the following table.

========  ==================  ======================================
quantity  value               drawn as
========  ==================  ======================================
k         0.72                V_REF after 7 of 25 equal rppd strips
Gv        5                   (W/L)_L / (W/L)_D with W_D = W_L
M_L       0.50 µm / 0.50 µm   one finger
M_D       0.50 µm / 2.50 µm   one finger, gate on Y
M_P       8 µm / 1 µm         two fingers, gate on VBP
M_C       2 µm / 0.13 µm      two fingers, gate on VBC
========  ==================  ======================================

Every row below passed with these values, so none was changed.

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
``headroom``        V_knee − V_OH, where V_knee is the forced output at which the stage's supply current has fallen by 5 % from its value at V_OH
==================  ==========================================================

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
the signoff stage of ``.ci/run`` on a fresh clone of commit c53c2f9, at tt
(1.2 V) and ss (1.08 V, rppd and wires at wcs). All voltages are in volts.

======  =======  =====  ======  ======  ======  ======  ======  ======  ======  ======  ========  =====
corner  temp     I µA   V_OH    V_OL    swing   VDD −   V_IL    V_IH    V_TH    NM_H    NM_L      head-
                                                V_OH                                              room
======  =======  =====  ======  ======  ======  ======  ======  ======  ======  ======  ========  =====
tt      -40 °C   17.49  0.8694  0.0746  0.7948  0.3306  0.4623  0.6923  0.5831  0.1772  0.3877    0.1203
tt      27 °C    13.76  0.8699  0.0757  0.7942  0.3301  0.4168  0.6587  0.5494  0.2112  0.3411    0.1196
tt      125 °C   10.08  0.8705  0.0795  0.7910  0.3295  0.3452  0.6069  0.4970  0.2636  0.2657    0.1170
ss      -40 °C   10.09  0.7829  0.0634  0.7195  0.2971  0.4918  0.6758  0.5772  0.1071  0.4284    0.1203
ss      27 °C    8.29   0.7834  0.0640  0.7195  0.2966  0.4471  0.6449  0.5447  0.1386  0.3832    0.1147
ss      125 °C   6.43   0.7846  0.0678  0.7168  0.2954  0.3752  0.5973  0.4926  0.1873  0.3074    0.1057
======  =======  =====  ======  ======  ======  ======  ======  ======  ======  ======  ========  =====

The worst value of each row against its limit is given in the following
table. The limits are the specification's.

==========  ==============  ============  ===========  ======
row         limit           worst         at           status
==========  ==============  ============  ===========  ======
voh         ≥ 0.20 V        0.2954 V      ss, 125 °C   met
swing       ≥ 0.50 V        0.7168 V      ss, 125 °C   met
nm_h        ≥ 0.10 V        0.1071 V      ss, -40 °C   met
nm_l        ≥ 0.10 V        0.2657 V      tt, 125 °C   met
headroom    ≥ 0.050 V       0.1057 V      ss, 125 °C   met
==========  ==============  ============  ===========  ======

NM_H is the tightest row, 7 mV above its limit at ss and -40 °C, where the
review's ideal-loop run had predicted 0.099 V. The replica sets V_OH about
6 mV above V_REF (doc/bias.rst), which is part of that margin. V_OH moves by
less than 2 mV over temperature at either corner, as the loop intends. The
peak gain of the transfer curve is −4.4 to −14.0.

4 Second calculation
====================

V_TH and the headroom were each compared once with a figure from the kit's
models on the schematic, in ``study/levels`` (results in
``study/levels/results.rst``). The schematic V_OH, V_TH and knee agree with
the extracted figures above within 1 mV.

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
md_diode_open   M_D's gate of csl_inv_x1 tied to VSS, in the     voh         VDD − V_OH of 0 V to 0.3 mV at six
                stage builder and the CDL                                    corner-temperatures
gv_inverted     (W/L)_L and (W/L)_D exchanged in the design      nm_h        −0.374 V to −0.316 V at six
                values and every CDL with an x1 body                         corner-temperatures
==============  ===============================================  ==========  ====================================

The whole bench was also run by ``signoff sim`` on each patched copy at
tt and ss. Under md_diode_open the swing (1.04 V to 1.15 V) and both noise
margins still pass, and only voh and headroom fail, as finding R8 of the
design review expected. The replica of the bias slice keeps its diode in that
patch, because a replica with the same fault would hold the faulty stage at
V_REF as well. Under gv_inverted the gain of the curve peaks at −0.25 to
−0.69, the swing falls to 2 mV to 5 mV and NM_H is negative, while NM_L
stays positive because the steepest point lies near the top of the input
range.

6 Not run
=========

Mismatch is not run by any levels row. The fast corner and the
temperatures of make proof (0 and 85 °C) are not run, and make proof is not
written, so the faults cold_only and hot_only stay on the pending list.
