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

4 Results
=========

``make gv-study`` ran both decks on the extracted variants at tt and ss,
-40, 27 and 125 °C (commit 077461b) and wrote the tables below and the
three plots from them. The step deck's first runs gave each variant the
same step, between the library's levels of 0.08 V and 0.72·VDD, and the
model's τ_F then fell from 1.41 to 0.54 of the simulation as Gv rose
from 2 to 6, because M_L was driven past or short of the V_OH that
equations (1) to (4) assume. Each step now spans its own stage's V_OL to
V_OH, and the tables are those of the deck that does so.

.. include:: gv_study_tables.rst

The levels, delays and spikes against Gv at tt and 27 °C are drawn in the
following figures, lines for the model and dots for the extracted runs,
as the reference's Figures 6, 8 and 9 draw them.

.. image:: gv_levels.svg

.. image:: gv_delays.svg

.. image:: gv_spikes.svg

The x1 stage's step spikes in ``benches/delay.sp``, 0.338 I and 0.108 I at
tt and 27 °C, were compared with the step figures that the library's spike
bench printed for the same stage and load in the CI run of bd9b43f,
0.333 I for the falling output and 0.132 I for the rising one (Supply
spike, bias lines and static current, Section 2). The two decks' windows
differ, so this is a second simulation of the same kind of figure, not of
the same number.

5 Listed misses
===============

Of the 100 pairs of variant and quantity that the tolerances judge, 76
miss at one point or more. They are listed by quantity in the following
table with their cause as far as it was traced, and each group stands as
a row of the pending list.

============  ====================  ==============================================
quantity      variants              cause
============  ====================  ==============================================
V_OL          Gv 2, both forms      Table I puts M_D off below V_t; at Gv 2 the
              (+20 mV, +22 mV)      output low sits near M_D's V_t and M_D
                                    conducts. The solved form ekv is within
                                    6 mV.
V_IL, V_IH,   Gv 3 to 6 (V_IL,      One V_t for both devices, as for x1 (Model
V_TH, NM_H,   NM_L), Gv 2 and 4     of the x1 stage and its design, Section 5).
NM_L          to 6 (V_IH, NM_H),    M_D's fitted V_t falls from 0.273 V at
              Gv 2, 5 and 6 (V_TH)  0.53 µm to 0.189 V at 1.585 µm (tt, 27 °C)
                                    against M_L's 0.257 V, so the error changes
                                    sign after Gv 2 and reaches 84 mV at Gv 6.
                                    Form ekv is within the tolerance at every
                                    point but Gv 6 in the reference form,
                                    whose V_IH is 26.4 mV low.
τ_F           every variant,        C_L is the mean of the V_OH and V_OL states
              ratio 0.63 to 0.66    (19.7 fF to 23.5 fF at V_OL, 55.7 fF to
                                    60.9 fF at V_OH, the loads' M_L turning
                                    on), and the falling edge starts where it
                                    is largest. With C at V_OH the ratio is
                                    0.89 to 1.02.
τ_R           Gv 2 to 4, both       The model is slow by 1.18 to 1.41 with the
              forms, ratio 1.28     mean C_L, and fast by 0.50 to 0.64 with C
              to 1.41               at V_OL, where the edge starts, so the
                                    load's growth along the edge sits between
                                    them; the C term also holds M_D off up to
                                    V_t.
I'_MAX,       every variant,        C_CS taken as the drawn drain junction
I''_MAX       ratio 0.06 to 0.18    (0.33 fF cascoded, 1.25 fF single) leaves
                                    out the wiring of Y to the supply side,
                                    the gate-drain capacitance of the PMOS on Y
                                    to its gate line, which here follows the
                                    supply, and in the cascoded form the node
                                    X behind M_C (design review, row Q2).
============  ====================  ==============================================

6 Both forms and the kit inverter
=================================

At equal Gv the cascoded form's step spikes are smaller than the
reference form's at tt and 27 °C, for a rising input 0.13 I against
0.36 I at Gv 2 and 0.52 I against 0.90 I at Gv 6, and for a falling input
about 0.10 I against 0.17 I to 0.20 I. Its levels lie within 9 mV of the
reference form's and its delays are 2 % to 6 % shorter, since M_C's small
drain is all the PMOS diffusion on Y. I'_MAX grows with Gv in both forms,
as equation (7) says, and I''_MAX changes little, as (8) says.

The kit's sg13g2_inv_1, at the same load and driven by a kit inverter,
peaks at 10.5 I to 23.8 I of csl_inv_x1's I, against 0.24 I to 0.38 I for
csl_inv_x1 on a step.
