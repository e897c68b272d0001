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

2 Testbenches
=============

Two decks hold the ten extracted variants, two extracted ``csl_bias_ref``
slices and, in the second, csl_inv_x1 and the kit's ``sg13g2_inv_1`` from
its own extracted netlist. Every stage mirrors VBP from the same bias
slice, so each carries about the same current I while its V_OH moves with
Gv, as in the reference's sweep. Every stage under test is loaded with the
rated load of an x1 output, four x1 inputs and 2 fF.

``benches/gv_levels.sp`` sweeps the input of every variant at once and
gives the levels as Table I defines them. Its input is a source, not a
driving stage, and V_OL is read with the input at the same variant's
V_OH, so the figures differ from the library's levels bench, whose input
comes through two x1 stages.

``benches/delay.sp`` drives every stage from an input step and gives the
reference's step delays and spikes. The step is a tanh between 0.08 V and
0.72·VDD, 10 % to 90 % in 1 ps, rising at 1 ns and falling at 6 ns. Each
stage has its own supply, and its VBP and VBC follow that supply through
unity-gain sources, as in the spike bench. The spike window opens 10 ps
after the step's midpoint, because the step's own coupling into the supply
scales with its slope and is no part of the reference's spike. The kit
inverter is driven through a second sg13g2_inv_1 from a full-swing step,
so that it sees an edge that a kit cell gives, and its peaks on the
rising and on the falling output are given in the I of csl_inv_x1.

==================  ===========================================================
figure              definition
==================  ===========================================================
``voh``             output with the input at 0 V
``current``         supply current with the input at 0 V, in µA
``vol``             output with the input at the same variant's V_OH
``vil``, ``vih``    first and second input at which the gain is -1
``vth``             input at which the output equals the input
``nm_h``, ``nm_l``  V_OH − V_IH and V_IL − V_OL
``cload_ff``        capacitance on Y at 1 GHz, mean of the V_OH and V_OL
                    states, load included
``tau_f_ps``        from the rising step's midpoint to the output falling
                    to the stage's V_TH
``tau_r_ps``        from the falling step's midpoint to the output rising
                    to the stage's V_TH
``i_max_rise_in``   I'_MAX / I, largest supply current excursion after the
                    rising step
``i_max_fall_in``   I''_MAX / I, the same after the falling step
==================  ===========================================================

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

These tolerances were written before the study's comparison was first run
(commit 614643e). The step deck had been run before them at tt, and its
spikes had shown a numerical ringing that ``option method=gear`` removes;
those figures were not compared with the model.
