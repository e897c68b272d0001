.. ----------------------------------------------------------------------------
.. model.rst    model of the CSL inverter and the design procedure
.. ----------------------------------------------------------------------------

=====================================
Model of the x1 stage and its design
=====================================

1 Model
=======

``zolin/model.py`` computes Table I of "Design Guidelines for CMOS Current
Steering Logic" (V_OH, V_OL, V_IH, V_IL, V_TH, NM_H, NM_L) and its equations
(1) to (8) (τ_F, τ_R, I'_MAX and I''_MAX) from the device parameters of
Section 2, the design values and a load. In this library the replica loop
sets V_OH = k·VDD, so the model takes V_OH as given and Table I's
V_OH − V_t is the given V_OH less the fitted V_t.

Equation (6) as printed takes the logarithm of (1 − r)/(1 + r) with
r = 1/sqrt(1 + Gv), a ratio below one, so D comes out negative and τ_R can
fall below C alone. Integrating the charging current
I − β_D·(V − V_t)²/2n from V_t to V_TH gives the inverse ratio, so the model
uses

    D = n·C_L / (β_D·sqrt(2nI/β_D)) · ln((1 + r)/(1 − r))

The same integration for the falling edge with M_L saturated gives
equations (1), (3) and (4) as printed. C_CS in equations (7) and (8) is the
drain on Y that the generator reports, M_C's in the cascoded form and M_P's
in the single form, times the junction capacitance per area and per
perimeter of Section 2.

Table I rests on one V_t and one n for both NMOS devices, on
β_L = Gv·β_D, and on the square law. The model takes M_D's V_t and n for
it, because M_D sets V_OH. Beside the closed forms, ``solved_levels`` finds
the transfer curve numerically from a square-law M_L and M_D, so that one
assumption can be dropped at a time:

=======  ====================================================================
form     assumptions
=======  ====================================================================
table    Table I as printed, M_D's V_t and n
one_vt   solved curve, M_D's V_t and n for both devices, β_L = Gv·β_D
own      solved curve, each device's own V_t, n and β, I from the bias bench
triode   as own, with M_L's β fitted in triode below its saturation voltage
=======  ====================================================================

The difference between table and one_vt is the printed algebra of V_IH and
V_IL alone, and that between one_vt and own is the single V_t and β ratio.

2 Parameters
============

``zolin/params.py`` runs ngspice on the kit's ``sg13_lv_nmos`` and
``sg13_lv_pmos`` at tt, ss and ff, each at -40, 27 and 125 °C, one run and
one thread per corner, temperature and device, each in its own folder under
``build/params/run``. Every device is one finger of the x1 stage's device
as the extractor writes it (M_L 0.50 µm / 0.88 µm, M_D 0.30 µm / 1.32 µm,
M_P 4 µm / 1 µm, M_C 1 µm / 0.13 µm).

The fits are made in strong inversion, in a band of drain current from
5 µA to 30 µA, which holds the slice current of every corner and
temperature (6.7 µA at ss and 125 °C to 28 µA at ff and -40 °C). The
device is diode-connected and fed from a current source.

===========  =================================================================
parameter    fit
===========  =================================================================
V_t, β/n     line through sqrt(I) against V_GS, every 0.5 µA in the band
n            slope of V_G against V_S at 12.25 µA, source raised 0 V to 0.30 V
             above the bulk in 20 mV steps
β            β/n times n, reported per square (kp)
kp triode    M_L with its gate at k·VDD and V_DS from 0 V to 0.2 V, below
             saturation, V_t and n held
C_j          drain capacitance at 1 MHz of a PMOS with gate, source and bulk
             joined, on a 3 × 3 grid of AD and PD about the shared drain
             strip, averaged over 9 drain voltages from 0.1 V to k·VDD;
             C = c_a·AD + c_p·PD + c_fixed by least squares
===========  =================================================================

``make params`` writes ``params/sg13g2_lv.toml`` and prints each fit's
residual. The committed file is held equal to a rebuilt copy by signoff.

3 Design procedure
==================

``zolin/procedure.py`` carries out the six steps of the reference's Section
V for this library and writes ``zolin/design_values.toml`` (``make
design``). Its inputs are ``zolin/design_inputs.toml``, the fitted
parameters and the limits of the specification.

Because the loop sets V_OH = k·VDD, the current follows from k and Gv as
I = β_D·(k·VDD − V_t)²/2n at every corner and temperature. The procedure
therefore searches k over the links of the 25-strip divider and Gv in steps
of 0.5 from 1.5 to 8, and keeps the pairs that meet every rule of the
following table at tt and ss, -40, 27 and 125 °C.

====  =======================================================================
step  rule
====  =======================================================================
1     I within the bias_current row's 5 µA to 20 µA, 10 % inside both ends
2     NM_H and NM_L of the solved stage (form ekv) at least 0.10 V plus
      0.040 V for mismatch and 0.025 V for the model, and its swing at
      least 0.50 V plus 0.040 V
3     M_L two fingers of 0.50 µm / 0.88 µm, the smallest that the rows
      under mismatch allow (Levels, noise margins and headroom of x1,
      Section 6)
4     k and Gv: of the pairs that meet every rule, the one whose largest
      current is highest, then the smaller Gv
5     VDD − V_OH at least the row voh's 0.20 V, and at least
      V_sat of M_P plus V_sat of M_C, with V_sat = sqrt(2I/nβ)
6     M_P of length equal to the bias slice's copies, at least as wide as
      V_sat of step 5 needs; drawn as wide as the slice holds
====  =======================================================================

The guard of step 2 is 3.9 sample sigmas of a noise margin whose sigma is
10.3 mV (the rows under mismatch gave 9 mV to 10 mV for NM_H), and the
tolerance of the solved form's noise margins in Section 4. Step 4 takes the
highest current that the window allows because the window is the power
budget and a higher current is a faster stage.

4 Model against the levels bench
================================

The model is compared with the levels bench's figures for the x1 stage at
tt and ss, -40, 27 and 125 °C, from the ``values.csv`` of one signoff run.
V_OH (``bias_voh``) and I (``bias_current``) are taken from the bias bench
of the same run. ``python -m zolin.model VALUES`` prints the comparison.

Each quantity has the following tolerance, model less bench. A quantity
outside it at any point is a miss.

=========  =========  ===============================================
quantity   tolerance  reason
=========  =========  ===============================================
V_OL       10 mV      a sixth of the smallest V_OL
V_IL       25 mV      a quarter of the 0.10 V noise margin limit
V_IH       25 mV      as V_IL
V_TH       25 mV      as V_IL
NM_H       25 mV      as V_IL
NM_L       25 mV      as V_IL
swing      20 mV      with V_OH given, the error of V_OL and of V_OH
                      between the bias and levels benches
=========  =========  ===============================================

These tolerances were set from the design's needs and committed before the
committed comparison was first run. An exploratory calculation of the same
forms on the levels of the signoff run of cfd390f preceded them; it showed
Table I's V_IL, V_IH, V_TH and noise margins 32 mV to 63 mV from the bench.
