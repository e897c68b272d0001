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
the transfer curve numerically from M_L and M_D, with the current source
held at I, so that one assumption can be dropped at a time.

=======  ====================================================================
form     assumptions
=======  ====================================================================
table    Table I as printed, M_D's V_t and n
one_vt   solved curve, M_D's V_t and n for both devices, β_L = Gv·β_D
own      solved curve, each device's own V_t, n and β, I from the bias bench
triode   as own, with M_L's β fitted in triode below its saturation voltage
ekv      as own, with EKV's interpolation through moderate and weak inversion
         in place of the square law
=======  ====================================================================

The difference between table and one_vt is the printed algebra of V_IH and
V_IL alone, that between one_vt and own is the single V_t and β ratio, and
that between own and ekv is the square law.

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

The fitted values at the drawn geometry follow, V_t in volts and kp in
µA/V² per square. V_t is the strong-inversion intercept of the square
law, not the kit's threshold. M_D's V_t lies 43 mV to 57 mV below M_L's,
which Table I's single V_t cannot hold.

=========  =====  =====  ===  =====  =====  ===  =====  =====  ===  =====  =====  ===
corner     M_L                M_D                M_P                M_C
---------  -----------------  -----------------  -----------------  -----------------
and temp   V_t    n      kp   V_t    n      kp   V_t    n      kp   V_t    n      kp
=========  =====  =====  ===  =====  =====  ===  =====  =====  ===  =====  =====  ===
tt -40     0.303  1.121  509  0.260  1.128  466  0.371  1.174  116  0.441  1.129  110
tt 27      0.257  1.125  357  0.208  1.131  325  0.336  1.183   90  0.396  1.134   92
tt 125     0.178  1.129  213  0.124  1.132  196  0.263  1.198   66  0.316  1.146   73
ss -40     0.354  1.121  473  0.307  1.129  417  0.418  1.172  116  0.506  1.121  108
ss 27      0.308  1.125  336  0.256  1.131  298  0.383  1.180   89  0.465  1.126   90
ss 125     0.231  1.129  204  0.174  1.133  184  0.311  1.195   64  0.389  1.137   71
ff -40     0.252  1.120  538  0.209  1.127  505  0.323  1.176  118  0.380  1.136  114
ff 27      0.205  1.124  373  0.155  1.130  347  0.287  1.185   92  0.333  1.141   96
ff 125     0.126  1.128  221  0.069  1.131  205  0.215  1.200   68  0.250  1.155   77
=========  =====  =====  ===  =====  =====  ===  =====  =====  ===  =====  =====  ===

The rms residual of sqrt(I) is at most 0.77 % of its mean (M_D at ss and
-40 °C, the device furthest into strong inversion), and that of n at most
0.41 mV. M_L's β in triode lies within 3 % of its saturation fit, either
way, with a residual of at most 2.1 %.

The drain junction per area and per perimeter is given in the following
table, in fF/µm² and fF/µm. The area term is the same on both devices and
the perimeter term differs by about 15 %, so each form takes its own
device's. C_CS of the x1 stage, M_C's shared drain strip of 0.38 µm² and
2.76 µm, is 0.334 fF at tt and 27 °C.

=========  ======  ======  ======  ======
corner     M_C             M_P
---------  --------------  --------------
and temp   c_a     c_p     c_a     c_p
=========  ======  ======  ======  ======
tt -40     0.672   0.0265  0.672   0.0230
tt 27      0.691   0.0259  0.691   0.0225
tt 125     0.727   0.0253  0.727   0.0219
ss -40     0.738   0.0289  0.738   0.0251
ss 27      0.761   0.0283  0.761   0.0245
ss 125     0.802   0.0275  0.802   0.0239
ff -40     0.608   0.0242  0.608   0.0210
ff 27      0.625   0.0237  0.625   0.0206
ff 125     0.655   0.0231  0.655   0.0200
=========  ======  ======  ======  ======

Two checks stand beside the fits. The area term was compared by hand with
the kit's model card (PMOS cjorbot 0.863 fF/µm², vbirbot 0.769 V, pbot
0.362): the charge from 0.336 V to 1.10 V of reverse bias, over that span,
gives 0.684 fF/µm² against the fitted 0.691 fF/µm² at tt and 27 °C. The
same calculation for the STI sidewall (cjorsti 0.0319 fF/µm, vbirsti
1.704 V, psti 0.255) gives 0.0292 fF/µm, 11 % above M_C's fitted term and
23 % above M_P's, which also holds the gate edge's share. For V_t, n and β,
the fitted M_D at the bias bench's current gives V_OH within 6 mV of the
bias bench at every point of Section 5.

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

Only two links of the drawn divider keep V_REF and both comparator taps
inside an ascending stack near the top of the swing, k = 0.72 (18 of 25
strips) and k = 0.68 (17 of 25). The procedure's run on the committed
parameters gives the following smallest Gv for each, in µA and volts.

=====  ===  =======  ========  =====  ============
k      Gv   I least  I most    NM     VDD − V_OH
                                      − V_sat
=====  ===  =======  ========  =====  ============
0.72   5.0  6.70     17.11     0.195  0.022
0.68   5.0  5.78     14.50     0.172  0.090
=====  ===  =======  ========  =====  ============

At k = 0.72, Gv 4.5 would carry 19.0 µA at tt and -40 °C, over the
guarded 18.18 µA, and at k = 0.68 Gv 4.5 leaves NM_H under 0.165 V at ss
and -40 °C. The procedure therefore keeps k = 0.72 and Gv = 5, the values
of the first sizing, and the cells are unchanged. Its figures for the
chosen stage are listed in the following table (volts and µA, NM from the
solved form ekv, Table I's beside it).

=========  ==========  =====  =====  =====  =======  =======  ======  ======
corner     VDD − V_OH  I      NM_H   NM_L   NM_H     NM_L     V_sat   V_sat
and temp                                    Table I  Table I  M_P     M_C
=========  ==========  =====  =====  =====  =======  =======  ======  ======
tt -40     0.336       17.11  0.265  0.352  0.285    0.303    0.177   0.134
tt 27      0.336       14.08  0.285  0.310  0.310    0.254    0.182   0.133
tt 125     0.336       10.77  0.323  0.240  0.350    0.176    0.185   0.129
ss -40     0.302        9.31  0.195  0.390  0.223    0.340    0.131   0.100
ss 27      0.302        8.14  0.214  0.348  0.246    0.293    0.139   0.102
ss 125     0.302        6.70  0.249  0.277  0.285    0.217    0.148   0.104
=========  ==========  =====  =====  =====  =======  =======  ======  ======

Step 5 leaves 22 mV between VDD − V_OH and the sum of both saturation
voltages at tt. The levels bench's headroom row measures the knee where
the current has fallen by 5 %, which lies beyond both devices' saturation,
and reads 0.104 V to 0.124 V. M_C's W/L would cost drain on Y, so only
M_P is widened. Step 6 asks for at least 6.38 µm at 1 µm, and M_P is drawn
as wide as the slice holds, 8 µm in two fingers, so that its saturation
voltage is the least that costs no drain on Y. Its length stays that of
the bias slice's copies (copy_length), because a slice must mirror VBP
exactly as the replica does.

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

5 Results
=========

The comparison below was run by ``python -m zolin.model`` on the
``values.csv`` of the 2-core CI run of 3171ffd, the stage on the extracted
layout. The bench's figures at each point are given in the following
table (volts, I in µA).

==========  ======  ======  ======  ======  ======  ======
figure      tt -40  tt 27   tt 125  ss -40  ss 27   ss 125
==========  ======  ======  ======  ======  ======  ======
V_OH        0.8695  0.8697  0.8706  0.7834  0.7837  0.7847
I           17.66   14.51   11.04   9.54    8.26    6.73
V_OL        0.0560  0.0625  0.0715  0.0418  0.0477  0.0564
V_IL        0.4096  0.3729  0.3093  0.4369  0.3989  0.3332
V_IH        0.6228  0.6014  0.5612  0.6037  0.5819  0.5434
V_TH        0.5405  0.5134  0.4673  0.5340  0.5062  0.4585
NM_H        0.2468  0.2684  0.3081  0.1797  0.2018  0.2410
NM_L        0.3536  0.3103  0.2378  0.3951  0.3513  0.2768
swing       0.8136  0.8072  0.7978  0.7416  0.7361  0.7280
==========  ======  ======  ======  ======  ======  ======

The errors of Table I, model less bench, are listed in the following
table in mV. V_OL and the swing are within their tolerances. V_IL, V_IH,
V_TH, NM_H and NM_L miss theirs at every point, and each stands as a row
of the pending list.

=========  =========  ======  ======  ======  ======  ======  ======  ====
quantity   tolerance  tt -40  tt 27   tt 125  ss -40  ss 27   ss 125
=========  =========  ======  ======  ======  ======  ======  ======  ====
V_OL       10         +1.0    −0.8    −1.8    +2.8    +1.6    +0.5
V_IL       25         −49.0   −56.2   −63.0   −51.8   −56.4   −58.7   miss
V_IH       25         −41.2   −44.3   −43.4   −45.7   −47.6   −47.0   miss
V_TH       25         −31.5   −35.4   −38.8   −32.8   −34.9   −35.1   miss
NM_H       25         +41.1   +44.3   +44.7   +45.7   +47.6   +47.2   miss
NM_L       25         −50.0   −55.4   −61.2   −54.6   −58.0   −59.3   miss
swing      20         −1.1    +0.7    +3.1    −2.8    −1.7    −0.3
=========  =========  ======  ======  ======  ======  ======  ======  ====

The four other forms of Section 1 drop one assumption at a time. Their
worst error per quantity over the six points is listed in the following
table in mV.

=========  =======  ======  ======  ======  ======
quantity   table    one_vt  own     triode  ekv
=========  =======  ======  ======  ======  ======
V_OL       +2.8     +2.8    +2.0    −1.3    +2.0
V_IL       −63.0    −49.4   −5.8    −5.8    −2.3
V_IH       −47.6    −63.6   −23.9   −26.5   −19.4
V_TH       −38.8    −38.8   −3.9    −3.9    −5.3
NM_H       +47.6    +64.9   +24.5   +26.5   +19.3
NM_L       −61.2    −48.4   −7.9    −6.9    −4.3
swing      +3.1     +3.1    +3.0    +2.7    +3.1
=========  =======  ======  ======  ======  ======

The single V_t causes the misses. M_L's V_t lies 43 mV to 57 mV above
M_D's (Section 2), and with each device's own V_t and β (form own) V_IL,
V_TH and NM_L come within 8 mV. The printed algebra of V_IH and V_IL
(table against one_vt) moves them by 11 mV to 20 mV either way and does
not cause the misses. M_L's triode β changes V_OL and V_IH by less than
4 mV. V_IH stays 23 mV to 24 mV low in form own, within its tolerance by
1 mV at worst. EKV's interpolation into weak inversion removes 3 mV to
9 mV of it, because M_D still conducts with Y below its V_t near V_IH. The
remaining 14 mV to 19 mV is outside the model's devices and was not
traced further.

6 Form of the design procedure
==============================

The procedure relies on form ekv, each device's own V_t, n and β with
EKV's interpolation, solved numerically. Against the extracted stage it
errs by +14 mV to +19 mV on NM_H, which is the unsafe side, and by −4 mV
to +2 mV on NM_L. The 25 mV model guard of step 2 covers the NM_H error at
every point. Table I's closed forms err by 41 mV to 48 mV on the unsafe
side of NM_H and are printed beside the solved figures only. Table I's
V_OL is within 3 mV and its swing within 3 mV, so the swing rule of step 2
would hold with either form.

The chosen stage is bound by the current window, not by the noise
margins. Its solved NM_H at ss and -40 °C is 0.195 V, 0.030 V above the
step's 0.165 V, and the levels bench gives 0.180 V there.
