.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ----------------------------------------------------------------------------

====================
ZOLIN design review
====================

The design review of the plan lists findings R1 to R15, which are carried
here with the test or run that covers each. A second review of the
plan added the cases S1 to S4, which were checked by short ngspice runs in
``study/review2``. A row marked open is not covered yet, and its item stands
in ``signoff/pending``.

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
     - signoff logic and liberty on csl2cmos_x1
     - open
   * - R2
     - high
     - Gv 2 and 3 miss the library's noise margins at -40 °C, so holding the
       variants to them fails CI for good.
     - Variants go into a configuration of kind analog (drc, lvs, pex) and
       their margins into the study.
     - signoff run of signoff/zolin_gv.toml, Gv study
     - open
   * - R3
     - medium
     - A plain rppd mirror leaves the slice current outside its window at ss
       and -40 °C and at the fast corner.
     - Replica bias, with the current window taken from the loop's spread.
     - bias bench at tt and ss
     - open
   * - R4
     - medium
     - Taps placed by the placer scatter, and a VBP strap through them lands
       in ordinary slices.
     - Taps are fixed columns, and each csl_tap carries a full-height Metal4
       VBP stripe, centred, with a Via2 and Via3 stack onto the Metal2 line.
       VBP is a special net in LEF.
     - Stripe, stack and LEF drawn now and judged by signoff drc, lvs, lef
       and abutment. The block is judged by signoff routed.
     - partly covered, routed open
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
     - levels bench at -40, 27 and 125 °C, bias bench
     - open
   * - R7
     - high
     - The 7 µA to 14 µA window is used up by VDD and resistor corners alone.
     - One V_SG budget of 7 mV for VDD drop and VBP offset, window from the
       loop.
     - bias bench with the offset applied
     - open
   * - R8
     - high
     - md_diode_open with a floating gate passes swing and logic.
     - The fault ties M_D's gate to VSS and a voh row catches it.
     - [[fault]] md_diode_open
     - open
   * - R9
     - medium
     - Headroom read from device names fails on an extracted netlist.
     - Headroom measured at the terminals with the output forced.
     - levels bench and its pytest comparison
     - open
   * - R10
     - medium
     - The rule-table test passed any value at or above the kit's, so an
       oversized exact contact or a long tie distance passed.
     - Every row of zolin/rules.py carries a kind (minimum, maximum, exact)
       and an explicit map to the kit's rule value file, or to the deck's
       message where that file has no key (M2.c1 to M4.c1).
     - tests/test_rules.py (cases one grid step past each kind, missing
       name, missing deck, missing, truncated and tableless files),
       signoff drc and abutment
     - covered
   * - R11
     - high
     - With a plain mirror M_P grows to about 20 µm and the x1 slice to 10.6
       times sg13g2_inv_1.
     - M_P is 8 µm / 1 µm in two fingers, and the x1 slice is 10 sites.
     - signoff lvs figure csl_inv_x1.area_um2 = 30.24 µm², 5.56 times
       sg13g2_inv_1 (doc/template.rst). Headroom waits for the levels bench.
     - area covered, headroom open
   * - R12
     - high
     - At a fan-out of one the spike exceeds 0.5 I with no rated load defined.
     - Rated load of 4N x1 inputs plus 2 fF, checked against equation (7).
     - spike bench, model table of the study (see also S4)
     - open
   * - R13
     - high
     - A clock tree switching one way moves VBP by about 30 mV.
     - MOS capacitance from VBP to VDD in every csl_tap and csl_fill, and a
       vbp bench.
     - csl_tap carries a 4 µm / 2.54 µm PMOS capacitor, matched by signoff
       lvs. The vbp bench is open (see also S3).
     - partly covered
   * - R14
     - high
     - The whole signoff run takes about 80 minutes on 2 cores.
     - Stage budgets in 2-core minutes, Gv configuration of kind analog.
     - doc/ci_time.rst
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
     - a row on the static current difference, added with csl2cmos_x1
     - open, not built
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
     - signoff spec, rows listed in signoff/pending until their benches land
     - fixed, benches open
   * - S3
     - high
     - A whole row switching one way steps VBP until the slow loop recovers,
       and "settled" had no band. The deck ``kick_tt.sp`` gives 15.06 mV for
       400 slices at 0.10 pF per slice, and ``kick_tap_tt.sp`` gives 26 mV
       with the decoupling of csl_tap alone.
     - Settled means within 7 mV of the final value. The vbp bench switches
       every slice of the block one way. Without the loop, 0.31 pF of
       decoupling per x1 slice keeps the step under 7 mV at tt, which is
       about 2.7 times the 115 fF capacitor of one csl_tap for each slice.
     - rows vbp_step and vbp_settle, vbp bench
     - open, not built
   * - S4
     - medium
     - The spike was limited only at the rated load. On the extracted
       csl_inv_x1 at ss and -40 °C (``spike_layout_cold.sp``) the falling
       edge at fan-out one is 0.55 I, while the rated load gives 0.41 I.
       At 27 °C and 125 °C all spikes stay under 0.5 I.
     - Spike rows at the rated load and at one x1 input with no wire, on
       both edges and at -40, 27 and 125 °C. The drawn x1 stage misses the
       fan-out one row at ss and -40 °C, which the design procedure of the
       model must answer.
     - rows spike_rise_rated, spike_fall_rated, spike_rise_fo1,
       spike_fall_fo1, spike bench
     - open, listed

3 Other findings of the runs
============================

The ideal replica bias of the review decks sets 13.5 µA per x1 slice at tt
and 27 °C and 6.28 µA at ss and 125 °C. The cell table of the plan assumes
about 10 µA at tt. The current window is for the bias work to set.
