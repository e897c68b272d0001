.. ----------------------------------------------------------------------------
.. block.rst    routed test block datasheet
.. ----------------------------------------------------------------------------

====================
ZOLIN routed block
====================

``zolin_block`` is a small control column placed and routed by OpenROAD from
the library's LEF alone. It uses every row cell as drawn and is judged by
signoff's routed check, which compares each cell in its GDS with the cell
just built and runs the kit's DRC and an LVS of the whole block. The
netlist and the fixed cells are written by ``python -m zolin.block`` into
``flow/zolin_block.v`` and ``flow/zolin_block_floorplan.tcl``, and
``make block`` runs the flow into ``build/block/``.

The figures below come from ``make block`` in the block stage of
``.ci/run`` on a fresh clone of commit 964cf05, with CI=true and an empty
HOME, restricted to 2 cores with ``taskset -c 0,1`` (``doc/ci_time.rst``).
The same clone's signoff stage gave the sign-off result of Section 6.

1 Netlist
=========

The block holds four chains. Each runs from an input A[n] through eight
``csl_inv_x1`` and two ``csl_buf_x2`` into two ``csl2cmos_x1``, which drive
the outputs Y[2n] and Y[2n+1] at full swing. One ``csl_bias_ref`` drives
VBP and VBC for the whole block. The netlist also holds the taps, one
``csl_fill_8`` for every 24 logic sites as the decoupling rule asks
(doc/template.rst, Section 4.5), and one each of ``csl_fill_1``,
``csl_fill_2`` and ``csl_fill_4``, so that every fill width is used. The
ports are listed in the following table.

=====  =========  ======================================================
port   direction  use
=====  =========  ======================================================
A      input      four chain inputs at CSL levels, Metal2 or Metal3 pins
Y      output     eight full-swing outputs, Metal2 or Metal3 pins
VDD    inout      supply, Metal4 straps brought to the die edge
VSS    inout      ground, Metal4 straps brought to the die edge
=====  =========  ======================================================

VBP and VBC are internal to the block and have no pins.

2 Floorplan
===========

The floorplan is given in the following table.

=========================  ==================================================
item                       value
=========================  ==================================================
die                        189.12 µm × 63.00 µm
core                       8 rows of 374 ``zolin_site`` sites, 179.52 µm × 50.40 µm
margin                     4.80 µm at the sides, one row height above and below
row orientation            R0 and MX alternating from row 0, rails shared
tap columns                at sites 0, 52, 104, 156, 208, 260, 312 and 364 (24.96 µm pitch), in every row
bias slice                 row 0, sites 10 to 344, right of that row's first tap
VDD and VSS                Metal1 follow-pins, and a 1.2 µm Metal4 VDD and VSS pair in the middle of every tap interval
signal routing             Metal2 to Metal5
=========================  ==================================================

The taps and the bias slice are fixed before placement, so each row starts
and ends with a ``csl_tap`` and the taps form columns. The Metal4 stripes
of the tap columns carry VBP and VBC from row to row, and the Metal2 lines
of the slices carry them along each row. The columns at sites 52 to 312
are left out of row 0, where they would overlap the bias slice, whose own
ties stand in for them. The tap at site 364 is 19 sites from the bias
slice's right edge. Eight rows of seven tap intervals hold the 335-site
bias slice in one row with the logic beside it.

3 Flow
======

``flow/block.tcl`` runs the steps of the following table in OpenROAD, and
``flow/def2gds.py`` merges the routed DEF with the cells' GDS in KLayout.

=========  ====================================================================
stage      steps
=========  ====================================================================
floorplan  kit technology LEF and the library's LEF, netlist, rows, tracks, fixed taps and bias slice
pdn        global connections, VBP and VBC as secondary supplies, follow-pins and Metal4 straps
place      pin placement, global placement, detailed placement, fill, placement check
route      global and detailed routing, which must leave no violation
write      ODB and DEF
gds        DEF read with every cell from its GDS, written as one GDS
=========  ====================================================================

The library has no Liberty yet, so placement is driven by wire length
alone and is not timing-driven. VBP and VBC are special nets (LEF USE POWER)
that the router leaves alone, because the detailed router cannot route
abutting pins of one net. pdngen makes no shapes for them (PDN-0213, a
warning) and a pin for each, which the script removes. The fill step puts
the widest fill that fits in every free site, so the block holds more
``csl_fill_8`` than the rule asks for. OpenROAD runs on 2 threads
(``FLOW_THREADS``), so the result does not depend on the host's core count.

4 Results
=========

``make block`` writes ``build/block/report.txt``. Its figures are given in
the following table. The utilisation and the wire length are summed again
from the DEF, and the report fails unless they agree with OpenROAD's within
1 % and 2 %.

======================  ==========================================================
figure                  value
======================  ==========================================================
instances               32 csl_inv_x1, 8 csl_buf_x2, 8 csl2cmos_x1, 1 csl_bias_ref, 58 csl_tap
fill                    124 csl_fill_8 (35 by the rule), 34 csl_fill_4, 43 csl_fill_2, 39 csl_fill_1
logic sites             824, holding 80 x1 current sources
utilisation             67.7 % of the core before fill, taps, bias slice and the netlist's fill included
wire length             1042 µm (Metal2 118 µm, Metal3 640 µm, Metal4 283 µm)
vias                    214
detailed routing        no violation
======================  ==========================================================

The decoupling that the block holds for each x1 current source is given in
the following table. It is the capacitance of the extracted tap and fills
(doc/template.rst, Sections 4.3 and 4.4) times their number in the block,
divided by the 80 sources. The logic cells' sources are counted from their
CDL, one for each PMOS with its gate on VBP and its drain off VDD
(``csl_inv_x1`` 1, ``csl_buf_x2`` 3, ``csl2cmos_x1`` 3).

=========  ===============  ===============
corner     VBC per source   VBP per source
=========  ===============  ===============
tt 27 °C   107.3 fF         159.3 fF
tt -40 °C  108.9 fF         165.4 fF
ss -40 °C  105.7 fF         155.8 fF
ss 125 °C  102.2 fF         140.1 fF
=========  ===============  ===============

By hand at ss and 125 °C, VBC is (58 × 65.8 + 124 × 34.9 + 34 × 0.56 +
43 × 0.26 + 39 × 0.14) fF / 80 = 102.2 fF, and VBP is (58 × 41.4 +
124 × 59.7 + 34 × 40.7 + 43 × 0.28 + 39 × 0.15) fF / 80 = 140.1 fF. The
rule alone guarantees 27.2 fF and 32.8 fF. The block holds about four
times that, because the fill step fills every free site of rows made
wide enough for the bias slice, and the rows carry 58 taps for 80
sources.

5 Time
======

The time of each stage on 2 cores is given in the following table, from the
flow's own stage lines in the same run. ``.ci/run`` printed 4 s for its
block stage, which also builds the cells' GDS and starts both tools.

=========  ==========
stage      seconds
=========  ==========
floorplan  0.02
pdn        0.01
place      0.04
route      1.63
write      0.00
gds        0.02
all        1.72
=========  ==========

The plan's budget for the routed block is 5 minutes on 2 cores, so the
block uses about 1 % of it. signoff's routed check took 50 s of the
signoff stage for the block's DRC and LVS. A run of ``make block`` on the
same commit without the 2-core restriction gave the same report figures;
its DEF was not compared.

6 Sign-off
==========

In the signoff stage of the same run, the routed check passed 11 of 11
items: each of the nine row cells is in the block's GDS as now drawn, the
kit's KLayout DRC deck finds no violation, and the LVS of the flattened
block matches all 807 devices, which is the count of the placed cells' CDL
devices (32 × 4 + 8 × 12 + 8 × 14 + 73 + 58 × 2 + 34 × 1 + 124 × 2). The block's timing, antennas and metal
density are not checked, and no Liberty view exists to time it.

7 Use in other blocks
=====================

A block built from the library needs what ``flow/block.tcl`` does for this
one. A ``csl_tap`` must end every row, with the taps fixed before placement
at the same x in every row and at most 25 µm apart. One ``csl_bias_ref``
drives each block, fixed in a row right of that row's first tap, with the
tap columns that it would overlap left out. VBP and VBC must be connected by
``add_global_connection`` as secondary supplies and never routed as signals,
and the fill must hold at least one ``csl_fill_8`` for every 24 logic
sites. The LEF abstracts list the cells' vias as obstructions, so a router
that reads them keeps its own vias clear of the cells' vias.
