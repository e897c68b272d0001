.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ----------------------------------------------------------------------------

====================
ZOLIN design review
====================

The design review of the plan lists findings R1 to R15, which are carried
here with the test or run that covers each. A second review of the
plan added the cases S1 to S4, which were checked by short ngspice runs in
``study/review2``. The review of the cascoded current source added the
findings C1 to C5, which the extracted runs of ``study/cascode`` cover where
a run can. The review of the bias slice added B1 to B5, the review of the
mismatch rows and the start-up change D1 to D3, the mismatch trial M1 to
M4, the quiet-supply benches Q1 to Q3, the routed block P1 and P2, and the
review of the bias slice's start-up circuit F1 and F2, with F3 and F4 from
its own runs, and a second review of that circuit G1 and G2. A row marked open is not covered yet, and its item stands in
``signoff/pending`` where a row of the specification or a part of the plan
covers it.

1 Findings of the first review
==============================

The findings of the first review are listed in the following table. Status
"covered" means that the named test or run exists and passes in CI, "open"
that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - R1
     - high
     - csl2cmos_x1 was listed as Y = !A, but its current-source stage and CMOS
       inverter give Y = A.
     - Function Y = A in CDL, Liberty and Verilog.
     - signoff logic and liberty on csl2cmos_x1 pass at tt and ss, with
       CSL input levels and a full-swing output (Verilog ``assign Y = A``,
       Liberty function "A", positive_unate; doc/characterisation.rst,
       Section 6).
     - covered
   * - R2
     - high
     - Gv 2 and 3 miss the library's noise margins at -40 °C, so holding the
       variants to them fails CI for good.
     - Variants go into a configuration of kind analog (drc, lvs, pex) and
       their margins into the study.
     - signoff run of signoff/zolin_gv.toml: drc, lvs and pex of the ten
       variants, the study's figures as stretch rows; Gv 2 misses NM_H
       (0.09 V at tt and 27 °C) there without failing CI (doc/gv_study.rst)
     - covered
   * - R3
     - medium
     - A plain rppd mirror leaves the slice current outside its window at ss
       and -40 °C and at the fast corner.
     - Replica bias, with the current window taken from the loop's spread.
       The window is 5 µA to 20 µA.
     - row bias_current on the bias bench: 6.73 µA at ss and 125 °C to
       17.66 µA at tt and -40 °C (doc/bias.rst, Section 4). The fast corner
       is not run in CI; the extracted slice gives 28.08 µA at ff, 1.32 V
       and -40 °C in ``study/start`` (Section 4 of this table, B5).
     - covered at tt and ss, ff open
   * - R4
     - medium
     - Taps placed by the placer scatter, and a VBP strap through them lands
       in ordinary slices.
     - Taps are fixed columns, and each csl_tap carries full-height Metal4
       stripes for VBP and VBC, placed either side of its centre, each with
       a Via2 and Via3 stack onto its Metal2 line. VBP and VBC are special
       nets in LEF.
     - signoff drc, lvs, lef and abutment on the tap, and signoff routed
       on the block of doc/block.rst, whose LVS joins VBP and VBC through
       the tap columns alone
     - covered
   * - R5
     - medium
     - A signoff budget given for 8 cores exceeds the 2-core CI host.
     - Every budget is stated for 2 cores.
     - doc/ci_time.rst, a run of .ci/run restricted to 2 cores
     - covered
   * - R6
     - high
     - A plain mirror cannot give both NM_H at ss and -40 °C and headroom at
       ss and 125 °C for any Gv.
     - Replica-biased reference holding V_OH at k·VDD.
     - rows bias_voh_error and bias_start on the bias bench for the replica
       loop (doc/bias.rst); rows voh, swing, nm_h, nm_l and headroom on the
       levels bench at tt and ss, -40, 27 and 125 °C, with k = 0.72 and
       Gv = 5 unchanged: NM_H is 0.107 V at ss and -40 °C and the headroom
       0.106 V at ss and 125 °C (doc/levels.rst, Section 3)
     - covered
   * - R7
     - high
     - The 7 µA to 14 µA window is used up by VDD and resistor corners alone.
     - One V_SG budget of 7 mV for VDD drop and VBP offset, window from the
       loop.
     - row bias_voh_error judges a slice on 5 mV less VDD and one on the
       bias slice's own VDD; row bias_current holds the window. The
       replica is set about 6 mV above V_REF so that both lie within
       10 mV (doc/bias.rst, Section 2). Mismatch is not run (B4).
     - covered without mismatch
   * - R8
     - high
     - md_diode_open with a floating gate passes swing and logic.
     - The fault ties M_D's gate to VSS and a voh row catches it.
     - [[fault]] md_diode_open, caught by spec:voh with VDD − V_OH of 0 V
       to 0.3 mV (doc/levels.rst, Section 5)
     - covered
   * - R9
     - medium
     - Headroom read from device names fails on an extracted netlist.
     - Headroom measured at the terminals with the output forced.
     - row headroom on the levels bench; compared once with the square-law
       5 % point of M_P's ``vdss`` on the schematic, ratio 0.971 to 1.234
       (study/levels/results.rst, tests/test_study_levels.py)
     - covered
   * - R10
     - medium
     - The rule-table test passed any value at or above the kit's, so an
       oversized exact contact or a long tie distance passed.
     - Every row of zolin/rules.py carries a kind (minimum, maximum, exact)
       and an explicit map to the kit's rule value file, or to the deck's
       message where that file has no key (M2.c1 to M4.c1).
     - tests/test_rules.py (cases one grid step past each kind, missing
       name, missing deck, missing, truncated and tableless files),
       signoff drc and abutment, and signoff routed on the block, whose
       rows each start and end with a csl_tap (doc/block.rst)
     - covered
   * - R11
     - high
     - With a plain mirror M_P grows to about 20 µm and the x1 slice to 10.6
       times sg13g2_inv_1.
     - M_P is 8 µm / 1 µm in two fingers, and the x1 slice is 10 sites.
     - signoff lvs figure csl_inv_x1.area_um2 = 30.24 µm², 5.56 times
       sg13g2_inv_1, with the cascode M_C beside M_P (doc/template.rst).
       The extracted cascoded x1 keeps 117 mV to 125 mV of headroom at four
       corner-temperatures (study/cascode/results.rst, Section 5), and the
       row headroom of the levels bench gives 0.106 V to 0.120 V at six
       (doc/levels.rst).
     - covered
   * - R12
     - high
     - At a fan-out of one the spike exceeds 0.5 I with no rated load defined.
     - Rated load of 4N x1 inputs plus 2 fF, checked against equation (7).
     - rows spike_rise_rated, spike_fall_rated, spike_rise_fo1 and
       spike_fall_fo1 on the spike bench, at most 0.270 I (doc/quiet.rst,
       Section 2). Equation (7) with the junction of M_C's drain as C_CS
       gives 2.6 to 11 times less than a step on the extracted stage (Q2).
     - rows covered, model open
   * - R13
     - high
     - A clock tree switching one way moves VBP by about 30 mV.
     - MOS capacitance from VBP to VDD in every csl_tap and csl_fill, and a
       vbp bench.
     - rows vbp_step and vbp_settle on the vbp bench, a block of 400 x1
       slices switching one way with the taps and fill of the decoupling
       rule: at most 4.4 mV and 0 ns (doc/quiet.rst, Section 4). The
       cascode cuts the VBP charge per edge from 2.68 fC to 0.23 fC to
       0.36 fC.
     - covered
   * - R14
     - high
     - The whole signoff run takes about 80 minutes on 2 cores.
     - Stage budgets in 2-core minutes, Gv configuration of kind analog, and
       make proof reads spec/values.csv of the signoff run and simulates only
       0 °C and 85 °C again.
     - doc/ci_time.rst; doc/proof.rst, Section 1
     - covered for this landing
   * - R15
     - medium
     - A two-stage clock buffer draws the sum of both stages.
     - Currents listed as the sum of both stages at the rated load.
     - delay bench on the clock buffers, datasheet
     - open

2 Cases of the second review
============================

The second review worked four cases from the plan and the locked
specification without simulating them. Each was run as the shortest
ngspice deck that shows it, and the results, decks and corners are in
``study/review2/results.rst``. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - S1
     - high
     - csl2cmos_x1 draws I with its input high and nothing with it low, so
       32 restorers step the supply current with the data. The deck
       ``restorer_tt.sp`` gives 14.25 µA per restorer at tt.
     - csl2cmos_x1 gets a second M_P and M_I branch driven from A through
       an x1 inverter, so one branch always conducts. Its static supply
       current with A low and with A high must agree within 0.73 µA at tt,
       the spread of an x1 inverter between its two states. The paired
       restorer draws about 2I.
     - row static_csl2cmos_x1 on the static bench: the paired restorer
       draws 12.99 µA to 35.68 µA and its two states differ by 0.83 % to
       1.03 % of its own current, against 5 % (doc/quiet.rst, Section 5)
     - covered
   * - S2
     - high
     - The locked limits hold no electrical row and no -40 °C corner, so
       SIGNOFF PASS could be printed for a library that misses NM_H at ss
       and -40 °C.
     - The project's configuration holds the electrical rows of the
       specification (voh, swing, nm_h, nm_l, headroom, the four spike rows,
       vbp_step and vbp_settle), each run at -40, 27 and 125 °C at both
       locked corners. A row whose bench is missing fails, so no PASS is
       possible until the benches exist and meet the rows.
     - signoff spec. Every row named here is now in the locked limits, and
       the levels, spike, vbp and static benches exist and run at six
       corner-temperatures.
     - covered
   * - S3
     - high
     - A whole row switching one way steps VBP until the slow loop recovers,
       and "settled" had no band. The deck ``kick_tt.sp`` gives 15.06 mV for
       400 slices at 0.10 pF per slice, and ``kick_tap_tt.sp`` gives 26 mV
       with the decoupling of csl_tap alone.
     - Settled means within 7 mV of the final value. The vbp bench switches
       every slice of the block one way. The current source is now
       cascoded, and the extracted x1 puts 0.23 fC to 0.34 fC on VBP at each
       edge, 3.1 mV to 4.3 mV on its own 68 fF to 83 fF, against 2.68 fC for
       the single M_P. The charge moves to VBC, 0.57 fC to 0.65 fC on 3.1 fF
       to 3.4 fF, which needs the decoupling of C3.
     - rows vbp_step, vbp_settle, slice_current_step and
       slice_current_settle on the vbp bench, with the taps and fill of the
       decoupling rule: at most 4.4 mV, 0 ns, 10.2 % and 4.0 %
       (doc/quiet.rst, Section 4). With the taps alone the two current
       rows miss (Q1).
     - covered
   * - S4
     - medium
     - The spike was limited only at the rated load. On the extracted
       csl_inv_x1 at ss and -40 °C (``spike_layout_cold.sp``) the falling
       edge at fan-out one is 0.55 I, while the rated load gives 0.41 I.
       At 27 °C and 125 °C all spikes stay under 0.5 I.
     - Spike rows at the rated load and at one x1 input with no wire, on
       both edges and at -40, 27 and 125 °C. The cascode leaves M_C's
       0.38 µm² drain as the only PMOS diffusion on Y, and the extracted
       cascoded x1 gives at most 0.27 I at fan-out one (ss and -40 °C,
       falling output) and 0.18 I at the rated load.
     - rows spike_rise_rated, spike_fall_rated, spike_rise_fo1 and
       spike_fall_fo1 on the spike bench at six corner-temperatures: at
       most 0.180 I at the rated load and 0.270 I at fan-out one
       (doc/quiet.rst, Section 2)
     - covered

3 Findings of the cascode review
================================

The review of the cascoded current source worked its cases with ngspice on
the kit's models. Its findings are listed in the following table. The study
figures come from ``bash study/cascode/run.sh extracted`` on the extracted
``csl_inv_x1`` and ``csl_tap``, with ideal VBP and VBC, at tt and 27 °C, tt
and -40 °C, ss and -40 °C and ss and 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - C1
     - high
     - With VBC at VDD − 0.85 V, M_C is below its saturation voltage at V_OH
       at every corner, and the 5 % knee cannot see it.
     - M_C works partly in triode, and the cascode is judged by the static,
       kick and spike rows. M_C's W/L cannot grow without more drain on Y.
     - study/cascode/results.rst, Sections 5 and 7: M_C is 18 mV to 153 mV
       below saturation and M_P 0.2 mV below at tt and -40 °C. VBC was tried
       from VDD − 0.75 V to VDD − 0.95 V, and VDD − 0.90 V keeps M_P 35 mV
       into saturation at every corner-temperature, so it was the target of
       the VBC generator. The diode of csl_bias_ref gives VDD − 0.80 V to
       VDD − 0.95 V on the extracted cell (doc/bias.rst, Section 4), lower
       when hot, where M_P needs less, and M_P keeps 12 mV or more of
       margin at ss and 125 °C (design review, Section 4). The levels bench
       gives 0.106 V to 0.120 V of headroom, and study/levels finds M_C 36 mV
       to 170 mV below saturation at V_OH with the knee set by M_P
       (doc/levels.rst, Section 4). The static bench gives a spread of
       1.71 % to 2.08 % for csl_inv_x1 and the spike bench at most 0.270 I
       at six corner-temperatures (doc/quiet.rst). The design procedure
       reports both saturation voltages at every corner-temperature and
       draws M_P as wide as the slice holds (doc/model.rst, Section 3).
     - covered
   * - C2
     - high
     - A static bound of 0.05 I fails x4 cells, whose spread scales with the
       drive.
     - The bound is 5 % of the cell's own static current.
     - locked rows static_csl_inv_x1, static_csl_buf_x2 and
       static_csl2cmos_x1 on the static bench: at most 2.08 %, 0.69 % and
       1.03 % at six corner-temperatures (doc/quiet.rst, Section 5)
     - covered
   * - C3
     - medium
     - Five slices switching on one tap interval's VBC moved a static
       slice's current by 50 % with no VBC decoupling.
     - At least 12 fF of VBC decoupling per x1 current source in csl_tap and
       csl_fill, and slice-current rows on the vbp bench.
     - csl_tap carries a 3.48 µm / 1.60 µm PMOS capacitor on VBC, 65.8 fF to
       70.1 fF on the extracted tap, 12.6 fF to 13.5 fF for each of the 5.2
       sources of a 25 µm interval (study, Section 6). The decoupling rule
       adds one csl_fill_8 for every 24 logic sites, 14.6 fF to 15.5 fF of
       VBC per source (doc/template.rst, Section 4.5), and the vbp bench
       meets slice_current_step and slice_current_settle with it (Q1).
     - covered
   * - C4
     - medium
     - The generator reported M_P's drain as C_CS, where only M_C's drain
       is on Y, so a model fed M_P's drain predicts the spike 1.8 to 1.9
       times too high.
     - The generator reports the PMOS drain on Y and on X, and the model
       takes C_CS from the drain on Y.
     - tests/test_stages.py against hand figures and the drawn strip
       (0.38 µm² on Y, 2.20 µm² on X); Magic's extraction gives 0.19 µm² on
       each of M_C's fingers. zolin/model.py takes C_CS from the drain on Y
       and the fitted junction (0.334 fF at tt and 27 °C, doc/model.rst,
       Section 2). The Gv study checks the model on csl_inv_gv5_cascode,
       which is csl_inv_x1, and on the other nine variants; with the
       junction alone as C_CS the spikes come out 0.06 to 0.18 of the
       simulated ones (doc/gv_study.rst, Section 5; Q2).
     - report, model and check covered; the spike model misses (Q2)
   * - C5
     - medium
     - Every electrical row and the area goal sat in the unlocked
       configuration, and VBC was in neither the ports nor the joined list.
     - The locked limits hold every specification row and the area goal,
       and VBC is listed wherever VBP is.
     - signoff lock passes with signoff/zolin.limits.toml copied from the
       lock; VBC is in the ports, the joined list, the CDL and the LEF, and
       signoff lvs, lef and abutment pass with it.
     - covered

4 Findings of the bias review
=============================

The bias slice departs from the plan in its amplifier's tail, so one fresh
reviewer received the requirements, the plan and the schematic of
csl_bias_ref and worked cases with ngspice on the kit's models at tt, ss
and ff from -40 °C to 150 °C. Its decks are not kept in the repository.
B1 and B2 were run again by the bias bench and ``study/bias``, while the
figures of B3 to B5 rest on the review's runs alone. The findings are
listed in the following table, and the cases that found no fault are
summarised after it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - B1
     - high
     - On a line of 400 slices (about 31 pF of VBP) the bias settles 2.2 µs
       to 5 µs after power-up when VBP starts at 0 V, and 0.9 µs to 1.4 µs
       when it starts at VDD, against 1 µs. The amplifier pushes VBP with
       its tail of I/2, 3 µA to 6 µA.
     - The tail and the VBC sink are set from V_REF, the amplifier runs at
       twice its former current, the VBC sink carries 3I, and three pull
       devices that are off in operation bring VBP and VBC in from either
       rail (doc/bias.rst, Sections 1 and 2).
     - row bias_start_block: at most 0.670 µs at ss and 125 °C on the
       extracted cells with the rule's fill (doc/bias.rst, Section 4); the
       paused ramps, at most 0.749 µs, and the mismatch starts, at most
       0.959 µs, of its Section 5 in ``study/start``
     - covered
   * - B2
     - medium
     - With VBP decoupling of 4 µm / 2 µm, one slice's own charge
       (0.35 fC) on a line of one slice overshoots by 20 % to 26 % at tt
       and ff, -40 °C to 27 °C. The loop has about 50° of phase margin
       there, and the 0.14 pC step of the row hides it by saturating the
       amplifier.
     - The VBP capacitor of csl_bias_ref is 4 µm / 8 µm, and the bias bench
       adds a 0.35 fC step on one slice to bias_overshoot.
     - row bias_overshoot, both signs of the small step
     - covered at tt and ss, ff open
   * - B3
     - low
     - MN1 is narrower than MN2, so the loop broken at MN1's gate has a
       return ratio of -163 at DC and a Bode phase margin is not defined.
     - Stability is judged by the step runs of the bias bench (overshoot
       and ringing), never by an open-loop phase margin.
     - rows bias_overshoot and bias_ringing
     - covered
   * - B4
     - high
     - In 40 mismatch samples at tt and -40 °C the replica's offset has a
       sigma of 4.3 mV, and 16 of 40 slices on 5 mV less VDD lie outside
       10 mV of V_REF.
     - The plan keeps bias_voh_error nominal and judges the spread by the
       locked levels rows under mismatch (30 samples, mean less three
       sigma), where the bias slice's devices draw their own samples.
     - rows voh_3sigma, swing_3sigma, nm_h_3sigma, nm_l_3sigma and
       headroom_3sigma, all met since M_L and M_D were resized (D1, M1)
     - covered
   * - B5
     - low
     - At ff the slice current is 26.7 µA at -40 °C and 20.6 µA at 27 °C,
       above the 20 µA window, which the specification runs only at tt
       and ss.
     - Not fixed; the window is judged at the specification's corners.
       The drawn slice of the start-up change, extracted, gives 28.08 µA
       at ff, 1.32 V and -40 °C and 16.43 µA at 125 °C
       (``study/start/run.sh fast``, doc/bias.rst, Section 5.4).
     - none in CI
     - noted

The reviewer also ran, and found no fault in: bias_current and
bias_voh_error at tt and ss from -40 °C to 150 °C; start-up on one slice
from VBP and VBC held at 0 V, at VDD or left free, at tt, ss and ff up to
150 °C (at most 57 ns); one equilibrium only at twelve corner-temperatures
with VBP swept from 0 V to VDD; the start-up node releasing at every corner
and staying off on the 400-slice step; and saturation of MNV, MT and MPC.
M_P keeps 12 mV of margin at ss and 125 °C and 10 mV at 150 °C.

5 Findings of the mismatch and start-up review
==============================================

The plan added five levels rows under mismatch to the locked limits and
asked for a tail that does not depend on VBP. Its review found the
following faults.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - D1
     - high
     - The trial's M_L 1 µm / 1 µm and M_D 1 µm / 5 µm do not fit the
       10-site x1 slice, and at 0.50 µm / 0.54 µm NM_H at three sigma is
       about 0.088 V.
     - Room comes from folding: M_L as two fingers of 0.50 µm / 0.88 µm
       and M_D of 0.30 µm / 1.32 µm, still Gv 5, in the 10 sites.
       Candidates were tried in the netlist under mismatch before the
       chosen one was drawn (doc/levels.rst, Section 6).
     - row nm_h_3sigma: 0.145 V at ss and -40 °C on the drawn x1; the area
       goal, 30.24 µm²; study/mismatch/results.rst
     - covered
   * - D2
     - medium
     - Thirty samples leave the mean less three sigma uncertain by 0.43 σ.
     - The candidates are judged at the mean less 3.9 sample sigmas, and
       doc/levels.rst, Section 6, gives that bound for every row beside
       the specification's figure and says what it means. The design
       procedure adds 0.040 V to the noise-margin limit, 3.9 sample sigmas
       of a 10.3 mV sigma, and 0.025 V for the model's own error
       (doc/model.rst, Section 3).
     - trial.py prints both bounds; the drawn x1 meets every row at 3.9
       sample sigmas (NM_H 0.136 V at ss and -40 °C); tests/test_procedure.py
       holds each rule of the procedure just inside and just past its bound
     - covered
   * - D3
     - medium
     - csl_bias_ref is 69.6 µm wide and cannot sit between tap columns.
     - It is placed first in row 0, right of that row's first tap (P1),
       its own ties stand in for csl_tap, and tap columns are left out
       where they would overlap it.
     - signoff routed on the block (doc/block.rst), tests/test_block.py
     - covered

5.1 Findings of the mismatch trial
----------------------------------

Running the rows under mismatch and then the candidates of D1 found the
following faults.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - M1
     - high
     - The x1 of M_L 0.50 µm / 0.50 µm missed nm_h_3sigma with 0.0777 V at
       ss and -40 °C; the receiving stage's M_L gives most of the spread
       (ZOLIN mismatch trial).
     - M_L and M_D resized as in D1.
     - row nm_h_3sigma; doc/levels.rst, Section 6
     - covered
   * - M2
     - medium
     - The levels bench took the knee of the headroom from one stage and
       V_OH from another, so under mismatch the figure mixed two draws.
     - The third stage reaches its forcing source through a resistor that
       is open while its own V_OH is read, and the headroom is that
       stage's knee less that stage's V_OH.
     - row headroom_3sigma; benches/levels.sp prints voh_head
     - covered
   * - M3
     - high
     - M_L of two fingers of 0.50 µm / 0.70 µm with M_D 0.50 µm / 1.75 µm
       met every row under mismatch in the netlist, but raises (W/L)_D by
       43 %, and the slice current with it to 23.8 µA at tt and -40 °C
       against the window's 20 µA (first signoff run of the drawn cell).
     - M_D is drawn 0.30 µm wide, against the top of the NMOS row, which
       keeps (W/L)_D near its former value at Gv 5.
     - row bias_current: 6.73 µA to 17.65 µA; trial.py prints the current
       of every candidate beside the window
     - covered
   * - M4
     - high
     - The drawn M_L of two fingers of 0.88 µm, as the generator first
       drew it, joined its gates by a bar at the contact height under the ends of M_P's gates, which raised
       the wiring capacitance from A to VBP from 0.051 fF to 0.144 fF per
       slice; the 100 ps input edges of 400 slices then moved the static
       slices' current by 12.9 % against 12 %.
     - The bar is drawn at the least GatPoly width low over the row, with
       a head only around the contact (0.089 fF).
     - row slice_current_step: 9.9 % at ss and 125 °C; doc/quiet.rst,
       Section 4
     - covered

6 Findings of the quiet-supply benches
======================================

The spike, vbp and static benches found the following faults on the
extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - Q1
     - high
     - A block of 400 x1 slices with only the taps' decoupling, switching
       one way on a 100 ps input ramp, moves a static slice's current by
       up to 15.5 % during the event (tt, 125 °C) and 6.5 % after 2 ns (ss,
       -40 °C), against 12 % and 6 %. VBP moves the current. The 33 mV to
       40 mV step on VBC moves it by at most 2.1 % directly, but about 6 %
       of it reaches VBP.
     - One csl_fill_8 for every 24 logic sites, with VBP taking two thirds
       of its gate length, on top of the taps (doc/template.rst,
       Section 4.5).
     - rows slice_current_step and slice_current_settle on the vbp bench
       with that fill: at most 10.2 % and 4.0 % (doc/quiet.rst, Section 4;
       study/vbp/results.rst for the taps alone and the sweep of fill)
     - covered
   * - Q2
     - medium
     - Equations (7) and (8) with C_CS taken as the junction of M_C's drain
       on Y (0.30 fF to 0.42 fF) give 0.09 to 0.39 of the step spike of the
       extracted stage. Y also couples to the supply side through its
       wiring (0.73 fF), M_C's gate-drain capacitance to VBC and, at V_OH,
       the inner node X through M_C's channel.
     - Not fixed here. The model must take the whole capacitance from Y to
       the supply side and C_EQ where the edge starts; with both from a
       small-signal run, rising edges agree within 0.76 to 0.91 and falling
       edges come out 1.5 to 1.9 times high (study/spike/results.rst).
     - study/spike; zolin/model.py computes (7) and (8) from any C_CS and
       C_EQ, and the Gv study finds 0.06 to 0.18 of the step spikes with
       the junction alone at every variant (doc/gv_study.rst, Section 5;
       pending row study:gv:spikes)
     - open
   * - Q3
     - low
     - The decoupling rule adds about 10 pF to the 35 pF of VBP on a line of
       400 slices, which slows the start-up that bias_start_block already
       misses.
     - The bias bench's 400-slice line holds one csl_fill_8 for every 24
       slice sites (167 fills) beside the 80 taps. The fill also doubles
       the VBC line to about 12 pF, which set the VBC sink at 3I.
     - row bias_start_block on that line (doc/bias.rst, Section 4)
     - covered

7 Findings of the routed block
==============================

The first runs of the routed block (``make block``, doc/block.rst) found
the following faults, which signoff's routed check reported in the kit's
DRC.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - P1
     - medium
     - csl_bias_ref at the left end of row 0 fails NW.c and pSD.c at its
       left edge, because its devices keep Act.b/2 from the edge, as a
       slice between neighbours does.
     - A csl_tap ends row 0 as it ends every other row, and the bias slice
       follows it.
     - signoff routed (DRC of the block), tests/test_block.py (a tap at
       both ends of every row)
     - covered
   * - P2
     - medium
     - The router placed a Via1 on the Metal1 part of csl2cmos_x1's A pin,
       half over the cell's own Via1 under the pin's Metal2 part (V1.a and
       M2.c1), because the LEF abstract held metal alone.
     - The LEF writer lists every Via1, Via2 and Via3 of a cell as an
       obstruction on its cut layer.
     - signoff routed (DRC of the block), signoff lef,
       tests/test_lef.py
     - covered

8 Other findings of the runs
============================

The ideal replica bias of the review decks sets 13.5 µA per x1 slice at tt
and 27 °C and 6.28 µA at ss and 125 °C, and the extracted cascoded slice
draws the same (13.52 µA and 6.28 µA). The plan now states 13.5 µA at tt.
The current window is for the bias work to set.

The review found gv_inverted caught with NM_H of −0.24 V. On the extracted
cells with the bias slice's replica exchanged as well, the gain of the
transfer curve never reaches −1, and NM_H, taken at the steepest point, is
−0.374 V to −0.316 V at six corner-temperatures (doc/levels.rst, Section 5).
The md_diode_open patch leaves the replica's diode in place, because a
replica with the same fault would hold the faulty stage at V_REF and hide
it.

9 Findings of the start-up review
=================================

The start-up circuit of ``csl_bias_ref`` (doc/bias.rst) changes the plan's
bias, so one fresh reviewer received the requirements, the plan and the
proposed schematic, which is the variant ``reviewed`` of
``study/bias/netlist.py``, and worked cases with ngspice on the kit's
models at tt, ss and ff from -40 °C to 125 °C. Its decks are not kept in
the repository. The findings are listed in the following table, with F3
and F4 from the project's own runs of ``study/start``. Status "covered"
here means that the named run of ``study/start`` gives the figure quoted;
those runs are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - F1
     - high
     - The VBP pull-up's detector, a copy of the slice current in MUS
       against a copy of NC in MUR, trips at 1.11 I to 1.21 I instead of
       the intended 1.4 I. In 30 mismatch samples MUK conducts at the
       operating point in 4 at ss and -40 °C, 2 at ss and 27 °C and 1 each
       at tt and -40 °C and 27 °C. At ss and -40 °C, seed 25, VBP runs a
       7 mV limit cycle of 174 ns period, the replica sits 17 mV to 35 mV
       below V_REF, and the bench's block start reads 1.21 µs. The
       pull-down trips at 0.45 I to 0.77 I.
     - Both VBP detectors compare the replica output RO with a divider tap
       on a matched NMOS pair, 19/25 VDD for the pull-up and 17/25 VDD for
       the pull-down, so the trip no longer rests on the ratio of two small
       current copies. Copies sized for trips of 1.5 I and 0.5 I kept clear
       of I under mismatch, but the start then took 1.33 µs (variant
       ``reviewed_robust_trips``). A coarse copy of about 2 I stays beside
       the pull-up's comparator for the start after a fast ramp, while VBC
       is still coupled high and RO cannot rise (doc/bias.rst, Section 2).
     - ``study/start/run.sh cases`` on commit 964cf05, trips of the
       extracted cells on 30 samples at six corner-temperatures: no sample
       trips the pull-up below 1.115 I or the pull-down above 0.871 I
       (doc/bias.rst, Section 5.3)
     - covered
   * - F2
     - low
     - At ss and -40 °C, with VDD paused between 0.42 VDD and 0.70 VDD, VBP
       cycles by 22 mV to 45 mV. It cycles by 21 mV with both VBP pull
       devices disabled, so the loop itself, not the change, does it at
       that low supply.
     - Not fixed. The loop is not specified below the corner supply, and
       every paused ramp settles after the ramp completes.
     - paused ramps of doc/bias.rst, Section 5.1
     - noted
   * - F3
     - medium
     - Found by the trips of ``study/start/cases.py``, not by the reviewer.
       At the mean less 4.5 sample sigmas of 30 samples the VBP pull-up of
       the chosen design trips at 1.026 I (ss, -40 °C), 1.034 I (ss,
       27 °C) and 1.049 I (ss, 125 °C), inside the 5 % clearance that the
       study asks. The ±10 mV of bias_voh_error moves the current by
       about 3 %. No sample trips below 1.115 I.
     - Not fixed. Longer comparator halves than 1.5 µm, which would move
       the trip further, were not run, and the longest start under
       mismatch is already 0.959 µs against 1 µs. The item stands in
       ``signoff/pending`` as study:start:trip_margin.
     - three listed misses of ``study/start/run.sh cases`` (doc/bias.rst,
       Section 5.3)
     - open
   * - F4
     - medium
     - Found by ``study/start/run.sh chosen mismatch``, not by the
       reviewer. On the schematic one of 120 mismatch starts at ss and
       125 °C takes 1.030 µs (seed 14, 10 ns ramp from VDD), against 1 µs.
       VBP passes its final value while the pull-down still acts, lies
       37 mV below it at 0.4 µs, and the loop brings it back by about half
       in each 0.3 µs. On the extracted cells the longest of the 120 starts
       is 0.959 µs.
     - Not fixed. The bias rows of the specification run without mismatch
       and are met (longest 0.670 µs). The item stands in
       ``signoff/pending`` as study:start:mismatch_start.
     - the listed miss of ``study/start/run.sh chosen mismatch``
       (study/start/results.rst, Section 3)
     - open

The reviewer also ran, and found no fault in: the bench's rows at tt, ss
and ff from -40 °C to 125 °C (block start at most 0.491 µs); the VBC
pull-down, which never fired on a block switching one way; the leakage of
the pull devices at 125 °C, at most 39 nA (MDK at ff), against the
current-starved inverters; the mismatch starts at tt and -40 °C (at most
0.363 µs) and at ss and 125 °C (at most 0.877 µs); paused ramps at every
detector's toggle supply and at 0.6 VDD and 0.8 VDD (at most 0.75 µs, and
0.90 µs over 30 samples at ss and 125 °C); supply dips to 0.5 VDD, 0.7 VDD
and 0.85 VDD for 2 µs (at most 0.75 µs, 0.865 µs over 30 samples at ss and
125 °C); and the headroom of the levels bench, 103 mV to 125 mV. These
cases were run on the reviewed design, before F1 was fixed.

A second fresh reviewer received the requirements, the plan and the
chosen schematic as of commit c2a2f91, before the RO half of the pull-up's
pair and the tap half of the pull-down's were lengthened to 1.5 µm, and
worked cases with ngspice on the kit's models at tt, ss and ff. Its decks
are not kept in the repository. It found no fault of high or medium
severity, and the two of low severity that are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
     - status
   * - G1
     - low
     - After a fast VDD edge NC is still rising, so MUR sinks almost
       nothing and UPC floats high (0.52 V with NC at 0.27 V), and the NOR
       turns MUK on while MDK is on. At tt and -40 °C on 400 slices, a
       10 ns ramp paused at 0.28 V gives 250 µA in MDK and 21 µA in MUK
       together for 10 ns; at ss and 125 °C on one slice, paused at
       0.6 VDD, 8.8 µA and 4.2 µA for 51 ns. Every such run settles within
       0.77 µs.
     - Not fixed. No row fails, and the cost is current for tens of
       nanoseconds after a fast edge. Holding UPC low until NC has
       settled, or blocking the pull-up's NOR while DNY is low, would
       remove it. The coarse sense is unchanged since c2a2f91.
     - none; the paused ramps of ``study/start`` time the start but do
       not look for both pull devices on at once
     - open
   * - G2
     - low
     - The plan's table of cells (Section 3) gives csl_bias_ref as 2I plus
       divider. The drawn slice draws 111.5 µA at tt and 27 °C against
       46.9 µA for 2I plus divider, and 59.4 µA at ss and 125 °C against
       28.0 µA.
     - The slice's supply is stated per corner in doc/bias.rst, Sections 4
       and 6 (6.21 I plus the divider by hand). The plan is not a file of
       this repository; the item stands in ``signoff/pending`` as
       plan:doc:bias_supply.
     - row bias_supply_ua, printed by the bias bench
     - open

The second reviewer also ran, and found no fault in: the bench at tt and
ss from -40 °C to 125 °C and at ff at -40 °C and 125 °C (block start at
most 0.677 µs, ``bias_voh_error`` within 8.8 mV); the operating point on
30 samples at five corner-temperatures, where MDK, MUK and MVK stay off
(at most 82 nA) and RO sits at least 42.6 mV above NB1 and 32.5 mV below
NT6; the bench's eight starts on 30 samples at ss and 125 °C (at most
0.805 µs) and at tt and -40 °C (0.381 µs); paused ramps from 0.10 V to
0.8 VDD, nominal and on 30 samples (at most 0.901 µs); ramps of 30 ns to
3 µs (0.726 µs); lines of 3 to 100 slices (0.395 µs); supply dips to
0.9 VDD down to 0 V for 0.1 µs to 10 µs (0.669 µs, and 0.899 µs on 30
samples for a dip to 0 V); VDD steps of ±10 % (0.38 µs); and its own
headroom bench, whose mean less three sigma on 30 samples at ss and
125 °C is 54 mV against 50 mV. It noted that the 400-slice step at ss and
125 °C is still 4.4 % of the step 1 µs after it, which bias_ringing,
counting only excursions past the final value, does not judge.
