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
bias line VBC              Metal2, 0.30 µm wide, centred on y = 5.20 µm, full width
VBP between rows           Metal4 stripe, 0.26 µm wide, full height, 0.72 µm left of the ``csl_tap`` centre
VBC between rows           Metal4 stripe, 0.26 µm wide, full height, 0.72 µm right of the ``csl_tap`` centre
signal pins                Metal1, below the PMOS band, each crossing a Metal2 track (0.96 µm for A in ``csl_inv_x1``)
NWell                      from y = 1.14 µm to 6.69 µm, across the whole slice
pSD (PMOS half)            from y = 1.14 µm to 6.00 µm, across the whole slice
PMOS active band           y = 1.50 µm to 5.50 µm
NMOS active band           from y = 0.27 µm upward
NWell tie                  ``csl_tap`` and ``csl_bias_ref``, across the VDD rail, contacts on site centres
substrate tie              ``csl_tap`` and ``csl_bias_ref``, contacts centred on y = 0.34 µm
tap rule                   a ``csl_tap`` at both ends of every row and at most 25 µm apart
slice width                a whole number of sites
=========================  ==================================================

The tap interval follows latch-up rule LU.b, which allows at most 20 µm from
any N+ diffusion in PWell to a substrate tie. With taps 25 µm apart no slice
is more than 12.5 µm from a tap.

The two bias lines are 0.22 µm apart, which meets M2.b (0.21 µm). A gate
contact onto either line has a Metal1 pad of 0.31 µm, and the VBP pad keeps
M1.b from the VDD rail.

2 Bias lines between rows
=========================

VBP and VBC are joined along a row by abutment of their Metal2 lines, and
across rows by the Metal4 stripes of ``csl_tap``. Taps are placed in aligned
columns. The VBP stripe lies left of the tap centre and the VBC stripe
right of it, at equal distances, so a row flipped about X meets each stripe
with its own kind. A tap flipped about Y would exchange the two stripes,
which is why its LEF states SYMMETRY X alone.

The stripes are 0.26 µm wide, no wider than a site less M4.b. Taps of
neighbouring rows that are shifted by whole sites then leave at least
0.22 µm between stripes, where a wider stripe leaves a Metal4 sliver under
M4.a at the row boundary. The abutment check places taps shifted in this
way. Each line reaches its stripe through a pair of Via2 along the Metal2
line, a Metal3 pad and a pair of Via3 along the stripe.

3 Changes from the plan
=======================

The plan left the NWell and pSD edges and the bias lines at a fixed but open
y. They are fixed as listed above. NWell reaches 0.39 µm past the VDD rail
so that it encloses the NWell tie by NW.e.

The substrate tie is drawn wholly inside ``csl_tap``, above the VSS rail, and
not across it. A tie across the rail brings its pSD within 0.30 µm (pSD.j) of
the NMOS gates of the flipped row below, whose NMOS band starts 0.27 µm from
the rail. Two flipped taps then face each other with their pSD 0.32 µm apart,
which meets pSD.b (0.31 µm). The NWell tie stays across the VDD rail, and its
contacts sit on site centres, so that a neighbouring row shifted by any
number of sites or mirrored lands its contacts on the same squares.

``csl_tap`` has grown from 8 to 10 sites to hold the VBC capacitor beside
the VBP capacitor, each kept NW.c from the cell edges because a tap ends a
row.

4 Cells
=======

The drawn cells are listed in the following table. The areas are signoff's
lvs figures (``csl_inv_x1.area_um2`` and the like for each cell), which
are the prBoundary areas, from the ``signoff run signoff/zolin.toml`` stage
of the 2-core ``.ci/run`` recorded in ``doc/ci_time.rst``. The fill areas
come from ``signoff run signoff/zolin.toml --only
drc,lvs,pex,lef,abutment,original,rebuilt`` on the layout of commit
6cc9dfb, except the row of ``csl_bias_ref``, which was redrawn with its
start-up devices and is given by ``python -m zolin.build report`` on
commit 964cf05; signoff's lvs figure of the 2-core ``.ci/run`` of that
commit reads 1013 µm². The
locked limits hold ``csl_inv_x1.area_um2`` to the goal below.

============  =====  =========  ===========  ==========================================
cell          sites  width µm   area µm²     contents
============  =====  =========  ===========  ==========================================
csl_inv_x1    10     4.80       30.24        M_P 8 µm / 1 µm (2 fingers), M_C 2 µm / 0.13 µm (2 fingers), M_L 1.00 / 0.88 (2 fingers), M_D 0.30 / 1.32
csl_buf_x2    30     14.40      90.72        an x1 stage into two x1 bodies joined on Metal2, the inner net on Metal2 at the gate contact height
csl2cmos_x1   33     15.84      99.79        an x1 stage, two M_I branches on x1 current sources, a CMOS inverter (Section 4.6)
csl_tap       10     4.80       30.24        ties, PMOS capacitors 4 µm / 1.01 µm on VBP and 3.48 µm / 1.60 µm on VBC, stripes and via stacks
csl_bias_ref  335    160.80     1013.04      replica bias with start-up (doc/bias.rst, Section 3)
csl_fill_1    1      0.48       3.024        rails, wells and the VBP and VBC lines only
csl_fill_2    2      0.96       6.048        rails, wells and the VBP and VBC lines only
csl_fill_4    4      1.92       12.096       PMOS capacitor 4 µm / 1.03 µm on VBP
csl_fill_8    8      3.84       24.192       PMOS capacitors 3.48 µm / 0.86 µm on VBC and 3.48 µm / 1.71 µm on VBP, on one Activ
============  =====  =========  ===========  ==========================================

The goal for the x1 slice is 6 times the area of ``sg13g2_inv_1``
(5.44 µm²), or 32.64 µm². The drawn ``csl_inv_x1`` is 30.24 µm², which is
5.56 times ``sg13g2_inv_1`` and meets the goal with one site to spare. An
eleventh site would not (33.26 µm²). The bounding box of the cell is larger
(33.17 µm²), because NWell reaches 0.39 µm past the VDD edge and the VSS
rail 0.22 µm past the lower edge. Both overhangs lie in the area that the
neighbouring row shares, and the kit's area of 5.44 µm² is likewise its
cell boundary.

4.1 Inverter stage
------------------

The stage builder in ``zolin/stages.py`` draws an inverter stage of any
drive, with its current source either cascoded or as the single M_P of the
reference. In ``csl_inv_x1`` the PMOS band holds M_P and M_C side by side.
M_P fills the band with two 4 µm fingers around one shared drain, the inner
node X. M_C stands on its own Activ at the foot of the band, with two 1 µm
fingers around one shared drain on Y, so that Y sees only that strip of
PMOS diffusion. X runs in Metal1 from M_P's drain under M_P's right source
strap to M_C's left source, and over the top of M_C to its right source. Y
leaves M_C's drain downward to the NMOS drain. M_P's gates are joined on
VBP above the band, and M_C's gates run up to VBC. The slice width is set
by the PMOS band, 4.59 µm of Activ and spacing, and rounds to 10 sites.

A stage of drive N is N such bodies side by side, with their A and Y
joined by Metal2 bars at y = 0.99 µm and 1.60 µm. The same builder draws
the reference's form, in which M_P's drain is Y, for the Gv study.

4.2 Drain report
----------------

The generator reports the PMOS diffusion on Y, which is C_CS, and on X
(``python -m zolin.build report``). The figures are given in the following
table for one x1 stage. The perimeter off the gates is the part of the
perimeter that does not face a gate.

==============  =====  ==========  ============  =================
stage form      node   area µm²    perimeter µm  off the gates µm
==============  =====  ==========  ============  =================
cascoded        Y      0.380       2.760         0.760
cascoded        X      2.200       14.120        4.120
single M_P      Y      1.520       8.760         0.760
==============  =====  ==========  ============  =================

A shared strip is one contact (0.16 µm) plus Cnt.f (0.11 µm) on each side,
0.38 µm wide, and an end strip is Cnt.c, a contact and Cnt.f, 0.34 µm wide.
M_C's drain on Y is one shared strip of 1 µm, and X is M_P's shared strip
of 4 µm with M_C's two end strips of 1 µm, which gives the table by hand.
Magic's extraction of the cascoded x1 (``signoff extract``) gives the same
drain on Y, as ad = 0.19 µm² and pd = 1.38 µm on each of M_C's two
fingers.

4.3 Tap
-------

``csl_tap`` holds the NWell tie, the substrate tie and two PMOS capacitors
with their source and drain on VDD. The VBC capacitor (3.48 µm / 1.60 µm)
is shorter than the band, because its gate contact on VBC at y = 5.20 µm
must keep Cnt.e from its Activ. The plan asks for at least 12 fF of VBC
decoupling for each x1 current source, or 62.5 fF for the 5.2 sources of a
full 25 µm tap interval. The VBP capacitor (4 µm / 1.01 µm) takes the rest
of the cell, since the cascoded slice puts 0.23 fC to 0.34 fC on VBP at
each edge, against 2.68 fC for the single M_P.

The capacitance of the extracted tap at the operating point is given in the
following table, from ``study/cascode/tapcap.sp`` (``run.sh extracted``,
results in ``study/cascode/results.rst``, Section 6).

========  =======  ==========  ==========  =====================
corner    temp     VBP         VBC         VBC per x1 source
========  =======  ==========  ==========  =====================
tt        27 °C    46.9 fF     69.1 fF     13.3 fF
tt        -40 °C   48.7 fF     70.1 fF     13.5 fF
ss        -40 °C   45.9 fF     68.0 fF     13.1 fF
ss        125 °C   41.4 fF     65.8 fF     12.6 fF
========  =======  ==========  ==========  =====================

4.4 Fill
--------

``csl_fill_1``, ``csl_fill_2``, ``csl_fill_4`` and ``csl_fill_8`` are drawn
by ``csl_fill`` in ``zolin/fill.py`` and keep wells, rails and both bias
lines continuous across the gaps of a row. They have no well or substrate
ties and no signal pins, and their ports are VDD, VSS, VBP and VBC. Their
decoupling is the tap's PMOS capacitor, with source, drain and body on VDD
and the gate contacted onto its line. Each capacitor keeps Act.b/2 from both
cell edges, as the logic slices do, because NWell runs on through every
neighbour and a row starts and ends with ``csl_tap``. A fill can be placed
beside any slice and flipped either way (LEF SYMMETRY X Y).

A capacitor needs two end strips of 0.34 µm and a gate of at least 0.49 µm,
at which the gate contact's Metal1 pad keeps M1.b from the VDD straps. That
is 1.17 µm of Activ, which 1 and 2 sites cannot hold, so ``csl_fill_1`` and
``csl_fill_2`` hold no device. ``csl_fill_4`` holds one VBP capacitor over
the whole PMOS band. ``csl_fill_8`` holds a VBC and a VBP gate on one Activ
around a VDD strip, with VBP taking two thirds of the gate length, because
the vbp bench moves a static slice's current mostly through VBP
(``doc/quiet.rst``, Section 4). The VBC gate is 3.48 µm wide, since its
contact on the VBC line keeps Cnt.e from the Activ.

The capacitance of the extracted fills at the operating point is given in
the following table, from ``study/fill/fillcap.sp`` (``run.sh``, VBC at
VDD − 0.85 V, results in ``study/fill/results.rst``, Section 2), on the
layout of commit 265846a.

============  ====  =========  ==========  ==========  ==========
cell          line  tt 27 °C   tt -40 °C   ss -40 °C   ss 125 °C
============  ====  =========  ==========  ==========  ==========
csl_fill_1    VBC   0.14 fF    0.14 fF     0.14 fF     0.14 fF
csl_fill_1    VBP   0.15 fF    0.15 fF     0.15 fF     0.15 fF
csl_fill_2    VBC   0.26 fF    0.26 fF     0.26 fF     0.26 fF
csl_fill_2    VBP   0.28 fF    0.28 fF     0.28 fF     0.28 fF
csl_fill_4    VBC   0.56 fF    0.56 fF     0.56 fF     0.56 fF
csl_fill_4    VBP   46.3 fF    48.1 fF     45.3 fF     40.7 fF
csl_fill_8    VBC   36.6 fF    37.2 fF     36.1 fF     34.9 fF
csl_fill_8    VBP   68.0 fF    70.6 fF     66.5 fF     59.7 fF
============  ====  =========  ==========  ==========  ==========

Without a gate on a line, a fill adds only the wiring of that line. The
study gives the same figures by hand from the tap's capacitance per gate
area, which the simulation meets within 3.7 %.

4.5 Decoupling rule
-------------------

A block must hold at least the following decoupling on VBP and VBC:

* a ``csl_tap`` at both ends of every row and at most 25 µm apart, and
* one ``csl_fill_8`` for every 24 sites of logic slices, that is one fill
  site for every three logic sites.

Every logic slice of the library has at most 10 sites for each x1 current
source (``csl_buf_x2`` holds 3 sources in 30 sites and ``csl2cmos_x1`` 3 in
33), so the rule gives each source at least the figures of the following
table, from the capacitance of Sections 4.3 and 4.4. The taps are counted
for the 5.2 sources of a full 25 µm interval, and the fill for the 2.4
sources of 24 logic sites.

========  ==================  ==================  ==================
line      taps                fill                together, ss 125 °C
========  ==================  ==================  ==================
VBC       12.7 fF to 13.5 fF  14.6 fF to 15.5 fF  27.2 fF
VBP       8.0 fF to 9.4 fF    24.9 fF to 29.4 fF  32.8 fF
========  ==================  ==================  ==================

Each slice's own M_P adds about 79 fF on VBP. The plan asks for at least
12 fF of VBC per source, which the taps alone meet. The fill is set by the
slice-current rows of the vbp bench, which a block of 400 x1 slices with
the taps alone misses (``doc/quiet.rst``, Section 4). The narrower fills
close the gaps of a placed row and are not counted.

4.6 Level restorer
------------------

``csl2cmos_x1`` (``zolin/restorer.py``) turns a CSL level into a full-swing
one, Y = A. Its first 10 sites hold an x1 stage from A to the inner net AN.
The next 20 sites hold two branches, each an x1 body whose M_D gate is
joined to the gates of M_L by a GatPoly bar over the strips between them,
so that M_L and M_D together form M_I. The branch on AN conducts while A is low,
and its output is not used. The branch on A conducts while A is high and
drives the last 3 sites, a static CMOS inverter (PMOS 1 µm / 0.13 µm, NMOS
0.50 µm / 0.13 µm) whose output Y is strapped on a Metal2 track. A runs on
Metal2 at the gate contact height to both of its gates, AN on Metal2 at
1.60 µm, and the branch output on Metal2 to the inverter's gate pad.

Exactly one branch draws I in either state, so the cell draws about 2I
whatever A is. Its static spread is given in ``doc/quiet.rst``.

5 Ports
=======

The ports of ``csl_inv_x1`` are listed in the following table. VBP and VBC
are special nets in LEF (USE POWER, SHAPE ABUTMENT), because the detailed
router cannot route abutting pins of one net. The LEF writer reads each
port's direction and use from a property on its label in the layout.

=====  =========  ==========  ==================================
port   direction  layer       use
=====  =========  ==========  ==================================
A      input      Metal1      signal
Y      output     Metal1      signal
VDD    inout      Metal1      power, rail
VSS    inout      Metal1      ground, rail
VBP    inout      Metal2      gate of M_P, abutting line
VBC    inout      Metal2      gate of M_C, abutting line
=====  =========  ==========  ==================================
