.. ----------------------------------------------------------------------------
.. template.rst    ZOLIN slice template datasheet
.. ----------------------------------------------------------------------------

=====================
ZOLIN slice template
=====================

Every ZOLIN slice is a row cell on the site ``zolin_site``. Slices abut left
to right, and rows are flipped about X so that neighbouring rows share a
rail. The values in this datasheet are held once in ``zolin/template.py``,
which the generator and the LEF writer read, and every dimension that the
generator draws comes from the rule table in ``zolin/rules.py``.

1 Template
==========

The template is given in the following table. Distances in y are measured
from the bottom edge of an unflipped slice.

=========================  ==================================================
item                       value
=========================  ==================================================
site                       ``zolin_site``, CLASS CORE, SYMMETRY Y
site width                 0.48 µm (Metal2 pitch)
slice height               6.30 µm (15 Metal1 tracks of 0.42 µm)
VSS rail                   Metal1, 0.44 µm wide, centred on y = 0
VDD rail                   Metal1, 0.44 µm wide, centred on y = 6.30 µm
bias line VBP              Metal2, 0.30 µm wide, centred on y = 5.72 µm, full width
VBP between rows           Metal4 stripe, 0.62 µm wide, full height, centred in ``csl_tap``
signal pins                Metal1 strips on the Metal2 pitch in x (0.96 µm and 2.88 µm in ``csl_inv_x1``), below the VBP line
NWell                      from y = 1.14 µm to 6.69 µm, across the whole slice
pSD (PMOS half)            from y = 1.14 µm to 6.00 µm, across the whole slice
PMOS active band           y = 1.50 µm to 5.50 µm
NMOS active band           from y = 0.27 µm upward
NWell tie                  ``csl_tap`` only, across the VDD rail, contacts on site centres
substrate tie              ``csl_tap`` only, contacts centred on y = 0.34 µm
tap rule                   a ``csl_tap`` at both ends of every row and at most 25 µm apart
slice width                a whole number of sites
=========================  ==================================================

The tap interval follows latch-up rule LU.b, which allows at most 20 µm from
any N+ diffusion in PWell to a substrate tie. With taps 25 µm apart no slice
is more than 12.5 µm from a tap.

2 Changes from the plan
=======================

The plan left the NWell and pSD edges and the VBP line at a fixed but open y.
They are fixed as listed above. NWell reaches 0.39 µm past the VDD rail so
that it encloses the NWell tie by NW.e.

The substrate tie is drawn wholly inside ``csl_tap``, above the VSS rail, and
not across it. A tie across the rail brings its pSD within 0.30 µm (pSD.j) of
the NMOS gates of the flipped row below, whose NMOS band starts 0.27 µm from
the rail. Two flipped taps then face each other with their pSD 0.32 µm apart,
which meets pSD.b (0.31 µm). The NWell tie stays across the VDD rail, and its
contacts sit on site centres, so that a neighbouring row shifted by any
number of sites or mirrored lands its contacts on the same squares.

3 Cells
=======

The drawn cells are listed in the following table. The areas are signoff's
lvs figures (``csl_inv_x1.area_um2`` and ``csl_tap.area_um2``), which are the
prBoundary areas, from the ``signoff run signoff/zolin.toml`` stage of the
2-core ``.ci/run`` recorded in ``doc/ci_time.rst``. A [[goal]] in the
sign-off configuration holds ``csl_inv_x1.area_um2`` to the budget below.

============  =====  =========  ===========  ==========================================
cell          sites  width µm   area µm²     contents
============  =====  =========  ===========  ==========================================
csl_inv_x1    10     4.80       30.24        M_P 8 µm / 1 µm (2 fingers), M_L 0.50 / 0.50, M_D 0.50 / 2.50
csl_tap       8      3.84       24.19        ties, PMOS capacitor 4 µm / 2.54 µm from VBP to VDD, Via2 and Via3 stack
============  =====  =========  ===========  ==========================================

The budget for the x1 slice is 6 times the area of ``sg13g2_inv_1``
(5.44 µm²), or 32.64 µm². The drawn ``csl_inv_x1`` is 30.24 µm², which is
5.56 times ``sg13g2_inv_1`` and meets the budget with one site to spare.
The bounding box of the cell is larger (33.17 µm²), because NWell reaches
0.39 µm past the VDD edge and the VSS rail 0.22 µm past the lower edge. Both
overhangs lie in the area that the neighbouring row shares, and the kit's
area of 5.44 µm² is likewise its cell boundary.
Its width is set by the PMOS row: two gates of 1 µm, two end strips and the
shared drain strip, placed so that the drain strip lies on the Metal2 pitch
at 2.88 µm.

M_P is folded into two fingers of 4 µm that share one drain strip between
two source strips. The generator reports the drawn drain of M_P
(``python -m zolin.build report``).

======================  =========
figure                  value
======================  =========
drain area              1.52 µm²
drain perimeter         8.76 µm
perimeter off the gates 0.76 µm
======================  =========

The drain strip is one contact (0.16 µm) plus Cnt.f (0.11 µm) on each side,
0.38 µm wide and 4 µm tall, which gives the area and perimeter above by hand.

4 Ports
=======

The ports of ``csl_inv_x1`` are listed in the following table. VBP is a
special net in LEF (USE POWER, SHAPE ABUTMENT), because the detailed router
cannot route abutting pins of one net. It is joined along a row by the
Metal2 line and across rows by the Metal4 stripes of the tap columns.

=====  =========  ==========  ============================
port   direction  layer       use
=====  =========  ==========  ============================
A      input      Metal1      signal
Y      output     Metal1      signal
VDD    inout      Metal1      power, rail
VSS    inout      Metal1      ground, rail
VBP    inout      Metal2      bias of M_P, abutting line
=====  =========  ==========  ============================
