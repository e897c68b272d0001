.. ----------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ----------------------------------------------------------------------------

====================
ZOLIN design review
====================

The plan was reviewed before any layout, and its findings R1 to R15 are
carried here with the test or run that covers each. A second review of the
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
