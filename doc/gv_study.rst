.. ----------------------------------------------------------------------------
.. gv_study.rst    Gv study of the CSL inverter against the model
.. ----------------------------------------------------------------------------

==========================
Gv study of the x1 stage
==========================

1 Variants
==========

The study repeats the Gv sweep of "Design Guidelines for CMOS Current
Steering Logic" (Section IV, Table II) on SG13G2. The stage builder draws
ten variants of the x1 inverter, Gv 2 to 6 in each of two current-source
forms. (W/L)_L is that of the library, two fingers of 0.50 µm / 0.88 µm,
and M_D is 0.30 µm wide with its length set by Gv on the nearest 5 nm grid
line. They are not library cells and are not held to its margins.

==========  ==========  ==========================  ============================
Gv          M_D length  reference form              cascoded form
==========  ==========  ==========================  ============================
2           0.530 µm    csl_inv_gv2                 csl_inv_gv2_cascode
3           0.790 µm    csl_inv_gv3                 csl_inv_gv3_cascode
4           1.055 µm    csl_inv_gv4                 csl_inv_gv4_cascode
5           1.320 µm    csl_inv_gv5                 csl_inv_gv5_cascode
6           1.585 µm    csl_inv_gv6                 csl_inv_gv6_cascode
==========  ==========  ==========================  ============================

The reference form is the reference's own circuit, M_P of 8 µm / 1 µm in
two fingers with its shared drain on Y. The cascoded form is the library's
source, M_P under M_C of 2 µm / 0.13 µm, and its Gv 5 variant is
csl_inv_x1. Every variant has hand-written CDL and is checked by
``signoff run signoff/zolin_gv.toml`` for DRC, LVS and extraction, between
csl_tap cells as a row cell of the library's template.

2 Testbench
===========

``benches/gv.sp`` holds the ten extracted variants, two extracted
``csl_bias_ref`` slices and the kit's ``sg13g2_inv_1`` from its own
extracted netlist. Every variant mirrors VBP from the same bias slice, so
each carries about the same current I while its V_OH moves with Gv, as in
the reference's sweep.

==================  ===========================================================
figure              definition
==================  ===========================================================
``voh``             output of a swept copy with its input at 0 V
``current``         supply current of that copy, in µA
``vol``             output of the swept copy with its input at the same
                    variant's V_OH
``vil``, ``vih``    first and second input at which the gain is -1
``vth``             input at which the output equals the input
``nm_h``, ``nm_l``  V_OH − V_IH and V_IL − V_OL
``cload_ff``        capacitance on Y at 1 GHz, mean of the V_OH and V_OL
                    states, load included
``tau_f_ps``        from a rising input step to the output falling to V_TH
``tau_r_ps``        from a falling input step to the output rising to V_TH
``i_max_rise_in``   I'_MAX / I, largest supply current excursion after a
                    rising input step
``i_max_fall_in``   I''_MAX / I, the same after a falling input step
==================  ===========================================================

The input step is a tanh between 0.08 V and 0.72·VDD, 10 % to 90 % in
1 ps, and the load of every variant is the rated load of an x1 output, four
x1 inputs and 2 fF. The spike window opens 10 ps after the step's
midpoint, because the step's own coupling into the supply scales with its
slope and is no part of the reference's spike. The kit inverter is driven
through a second sg13g2_inv_1 from a full-swing step, so that it sees an
edge that a kit cell gives, and its peaks on the rising and on the falling
output are given in the I of csl_inv_gv5_cascode.

3 Tolerances
============

The model of ``zolin/model.py`` (Model of the x1 stage and its design) is
compared with the extracted runs with the following tolerances. A
quantity outside its tolerance at any corner-temperature is a listed miss.
The levels use the tolerances of the x1 comparison, and the delays and
spikes a ratio of model to simulation.

=============  ==================  ==========================================
quantity       tolerance           model input
=============  ==================  ==========================================
V_OL           10 mV               V_OH of the variant
V_IL, V_IH     25 mV               V_OH of the variant
V_TH           25 mV               V_OH of the variant
NM_H, NM_L     25 mV               V_OH of the variant
τ_F, τ_R       ratio 0.80 to 1.25  C_L = ``cload_ff``, I = ``current``
I'_MAX         ratio 0.67 to 1.5   C_CS from the drawn drain on Y and the
                                   fitted junction, C_EQ = C_L − C_CS
I''_MAX        ratio 0.67 to 1.5   as I'_MAX
=============  ==================  ==========================================

These tolerances were written before the study's comparison was first run.
The bench itself had been run once before them at tt, to find a
numerical ringing of the spike figures that ``option method=gear`` removes;
its figures were not compared with the model.
