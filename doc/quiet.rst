.. ----------------------------------------------------------------------------
.. quiet.rst    supply spike, bias lines and static current datasheet
.. ----------------------------------------------------------------------------

===========================================
Supply spike, bias lines and static current
===========================================

A CSL slice steers a constant current I between M_L and M_D, so its supply
current does not follow its output the way a static CMOS cell's does. Three
things still move it. An output edge couples through the current source to
the supply, which is the spike. A block switching one way kicks the shared
bias lines VBP and VBC, which moves the current of every other slice on
them. And a slice draws slightly different currents with its input low and
high, which steps the supply with the data. Each has a bench, run by
``signoff run signoff/zolin.toml`` on the extracted cells at tt (1.2 V) and
ss (1.08 V, rppd and wires at wcs), at -40, 27 and 125 °C, with VBP and VBC
from the extracted ``csl_bias_ref``.

The figures below come from the ``spec`` check of that run in the signoff
stage of ``.ci/run`` on a fresh clone of commit 4e8cc27, with CI=true and an
empty HOME, restricted to 2 cores (``doc/ci_time.rst``). The rows and their
limits are listed first.

1 Limits
========

The limits are the specification's, held in the locked
``signoff/zolin.limits.toml``, and are listed in the following table. Each
holds at both corners and at the three temperatures.

=====================  ===================================================  ========
row                    figure                                               limit
=====================  ===================================================  ========
spike_rise_rated       spike of an x1 stage, rising output, rated load      ≤ 0.5 I
spike_fall_rated       the same, falling output                             ≤ 0.5 I
spike_rise_fo1         the same, rising output, fan-out one                 ≤ 0.5 I
spike_fall_fo1         the same, falling output, fan-out one                ≤ 0.5 I
vbp_step               VBP step, 400 x1 slices switching one way            ≤ 15 mV
vbp_settle             time until VBP stays within 7 mV of its final value  ≤ 2 ns
slice_current_step     change of a static slice's current during the event  ≤ 12 %
slice_current_settle   the same, from 2 ns after the event on               ≤ 6 %
static_csl_inv_x1      input low against input high, of the cell's current  ≤ 5 %
static_csl_buf_x2      the same                                             ≤ 5 %
static_csl2cmos_x1     the same                                             ≤ 5 %
=====================  ===================================================  ========

The rated load of an x1 stage is the input of four x1 stages plus 2 fF of
wire, and fan-out one is the input of one x1 stage with no wire.

2 Supply spike
==============

``benches/spike.sp`` gives each x1 stage under test its own supply source,
and its VBP and VBC follow that supply through unity-gain sources, so the
currents through the gate-drain capacitances of M_P and M_C return through
the measured supply as they would through the line decoupling. The stages
under test take VBP and VBC from a bias slice on which nothing switches.
Their drivers and loads run on a second bias slice with four taps, because
their own kicks would otherwise move the lines of the stages under test.
A stage is driven through two x1 stages from a source at 0.08 V and
0.72 VDD, as a stage in a block is driven, and each input edge is given
12 ns. ``benches/spike_measure.py`` takes the static current over the 2 ns
before each edge and reports the largest deviation from it either way, as
a share of it. Rise and fall name the edge of the output Y. The run fails
if a static current moves by more than 0.5 % of I before an edge, or has
not come back by the end of the run.

The spike of the x1 stage is given in the following table. I is the static
current with the output high, and the spike on a rising output is taken
against the slightly higher static current with the output low.

======  =======  ========  ===========  ===========  ===========  ===========
corner  temp     I         rise, rated  fall, rated  rise, fo1    fall, fo1
======  =======  ========  ===========  ===========  ===========  ===========
tt      -40 °C   17.66 µA  0.082 I      0.150 I      0.177 I      0.257 I
tt      27 °C    14.52 µA  0.070 I      0.113 I      0.148 I      0.209 I
tt      125 °C   11.07 µA  0.050 I      0.124 I      0.112 I      0.197 I
ss      -40 °C   9.51 µA   0.091 I      0.208 I      0.200 I      0.369 I
ss      27 °C    8.25 µA   0.084 I      0.167 I      0.183 I      0.297 I
ss      125 °C   6.73 µA   0.066 I      0.120 I      0.144 I      0.215 I
======  =======  ========  ===========  ===========  ===========  ===========

Every spike is within 0.5 I. The worst is the falling output at fan-out one
at ss and -40 °C, 0.369 I. Before M_L and M_D were resized for the rows
under mismatch (``doc/levels.rst``, Section 6) the same figure was 0.270 I,
and ``study/cascode`` gave 0.272 I with an ideal bias for that stage. The
resized stage was not taken apart to find which of its changes raised the
figure. The supply current rises on a falling output and falls on a
rising one.

The kit's ``sg13g2_inv_1``, from the netlist that ``signoff extract``
writes for it, runs in the same deck at the same two loads on its own
supply, driven through a second ``sg13g2_inv_1`` from a rail-to-rail
source. Its static current is leakage, so its peak supply current is given
in the following table in µA and as a multiple of the x1 stage's I at the
same corner-temperature. These are stretch rows and gate nothing.

======  =======  =================  ================  =================  ================
corner  temp     rise, rated        fall, rated       rise, fo1          fall, fo1
======  =======  =================  ================  =================  ================
tt      -40 °C   225.0 µA, 12.7 I   23.9 µA, 1.4 I    199.4 µA, 11.3 I   29.0 µA, 1.6 I
tt      27 °C    213.4 µA, 14.7 I   22.6 µA, 1.6 I    189.7 µA, 13.1 I   27.5 µA, 1.9 I
tt      125 °C   209.1 µA, 18.9 I   21.3 µA, 1.9 I    183.3 µA, 16.5 I   25.9 µA, 2.3 I
ss      -40 °C   128.1 µA, 13.5 I   21.0 µA, 2.2 I    109.5 µA, 11.5 I   23.8 µA, 2.5 I
ss      27 °C    122.8 µA, 14.9 I   19.8 µA, 2.4 I    106.4 µA, 12.9 I   22.8 µA, 2.8 I
ss      125 °C   122.5 µA, 18.2 I   18.2 µA, 2.7 I    107.5 µA, 16.0 I   20.6 µA, 3.1 I
======  =======  =================  ================  =================  ================

The kit inverter draws its charge from the supply on a rising output, 11 to
19 times the x1 stage's static current, where the x1 stage moves its
supply current by at most 0.37 I. On a falling output the kit inverter's
supply current reverses briefly.

3 Spike against equations (7) and (8)
=====================================

Equations (7) and (8) of Design Guidelines for CMOS Current Steering Logic
(Section III) are defined for an input step. The same deck therefore also
drives a copy of the stage under test at each load with a step between the
CSL levels, 10 % to 90 % in 1 ps, and prints its spike from the moment the
step has landed. These step figures are given in the following table. They
have no row, because no CSL stage in a block sees a step.

======  =======  ===========  ===========  ===========  ===========
corner  temp     rise, rated  fall, rated  rise, fo1    fall, fo1
======  =======  ===========  ===========  ===========  ===========
tt      -40 °C   0.134 I      0.300 I      0.250 I      0.818 I
tt      27 °C    0.132 I      0.345 I      0.267 I      0.910 I
tt      125 °C   0.131 I      0.406 I      0.291 I      1.040 I
ss      -40 °C   0.136 I      0.302 I      0.279 I      0.735 I
ss      27 °C    0.137 I      0.251 I      0.272 I      0.694 I
ss      125 °C   0.133 I      0.297 I      0.282 I      0.813 I
======  =======  ===========  ===========  ===========  ===========

``study/spike`` compares them once with the equations, with a tolerance of
0.70 to 1.30 of the simulated figure set before the comparison, which a
factor of 2 or a swapped edge (equation (7) is Gv − 1 = 4 times equation
(8)) leaves. C_CS is the junction of the drain on Y that the generator
reports, 0.380 µm² with 0.760 µm off the gates and 2.000 µm of gate edge,
worked by hand from the JUNCAP2 constants of ``sg13_lv_pmos`` at the
reverse bias where each edge starts (0.296 fF to 0.419 fF). C_EQ comes from
a second simulation of the capacitance from Y to ground over the swing.
On the x1 stage before M_L and M_D were resized (commit 377b50c), the
equations gave 0.09 to 0.39 of the simulated step figures at all 24
points, so none lay within the tolerance, and the comparison is listed as
a miss (design review, Q2). The comparison was not run again on the
resized stage, whose step figures are those of the table above.

The junction is a small part of what couples Y to the supply side. At tt
and 27 °C with Y at V_OL the whole coupling is 1.53 fF, of which the
junction is 0.30 fF, the extracted wiring from Y to VDD, VBP, VBC and X
0.73 fF, and M_C's gate-drain capacitance to VBC the rest. At V_OH, M_C
works partly in triode and X follows Y, which raises the coupling to
5.36 fF. With the whole coupling and C_EQ both taken where the edge starts,
every rising edge agrees (0.76 to 0.91) and every falling edge comes out
1.5 to 1.9 times high, because X follows a fast falling edge only through
M_C's channel. The figures are in ``study/spike/results.rst``.

4 Bias lines
============

``benches/vbp.sp`` holds the extracted ``csl_bias_ref``, a block of 400 x1
slices that switch together, and the decoupling of the library's rule: 80
``csl_tap`` cells, one for every 5 slices, and 167 ``csl_fill_8`` cells,
one for every 24 logic sites (``doc/template.rst``, Section 4.5). One
slice, one tap and one fill are instantiated, and current-controlled
sources copy their VBP and VBC pin currents onto the lines, which is exact
for identical cells. One each of ``csl_fill_1``, ``csl_fill_2`` and
``csl_fill_4`` stands for the gaps of a placed row. Each switching slice
drives the rated load, whose stages take VBP and VBC through unity-gain
sources so that their opposite kicks do not cancel part of the block's.
The block input is a source at the CSL levels with 100 ps ramps, faster
than the fastest x1 output (0.46 ns from 10 % to 90 %), so that the bench
also covers faster drivers. It rises at 10 ns and falls at 1.21 µs, and the
run ends at 2.41 µs, because the loop needs up to 0.3 µs to bring VBP back.
Two static x1 slices on the same lines, one with its input low and one
high, each have their own supply source. ``benches/vbp_measure.py``
measures from the input edge t0. The current figures are the larger of the
two static slices.

The figures are given in the following table, for the falling outputs and
the rising outputs of the block.

======  =======  ===========  ===========  ===========  ===========  ===========
corner  temp     VBP step     VBC step     settle       i_step       i_settle
======  =======  ===========  ===========  ===========  ===========  ===========
tt      -40 °C   3.09 / 2.70  21.7 / 20.6  0 / 0 ns     5.5 / 4.4 %  3.1 / 2.7 %
tt      27 °C    3.41 / 2.94  21.8 / 20.7  0 / 0 ns     6.7 / 5.3 %  3.2 / 2.8 %
tt      125 °C   3.89 / 3.30  22.0 / 20.7  0 / 0 ns     8.3 / 6.6 %  3.4 / 2.9 %
ss      -40 °C   2.23 / 2.17  18.7 / 18.0  0 / 0 ns     4.8 / 7.1 %  3.2 / 3.2 %
ss      27 °C    2.39 / 2.25  18.8 / 18.1  0 / 0 ns     5.3 / 8.1 %  3.0 / 2.9 %
ss      125 °C   2.82 / 2.53  19.1 / 18.2  0 / 0 ns     7.1 / 9.9 %  3.1 / 2.7 %
======  =======  ===========  ===========  ===========  ===========  ===========

The steps are in mV. Every row is met. The VBP step stays inside the 7 mV
band, so ``settle_ns`` is 0.

The worst current figure, 9.9 % during the event at ss and 125 °C, comes
from the input edge itself. The block's 400 inputs ramp in 100 ps, and each
couples to VBP through the extracted wiring capacitance from A to VBP,
where the GatPoly of M_L passes under the ends of M_P's gates. The resized
M_L as the generator first drew it joined its two fingers by a bar at the
height of the gate contact, which raised that capacitance from 0.051 fF to
0.144 fF per slice, and the bench then gave 12.9 % against the limit of
12 %. With the bar drawn at the least GatPoly width low over the NMOS row,
and only a head around the contact at the contact height, it is 0.089 fF
and the figure 9.9 %. With the extracted netlist of that drawing and
VBP held by 1 nF the figure fell to 1.0 %, and with VBC held it stayed at
11.3 %, so VBP carries it (runs in ``study/mismatch/results.rst``,
Section 5). With the taps alone the current spike came in
the first 0.15 ns, while VBP fell fastest, and followed the rate of VBP
more than its size.

On the stage before the resize, with the taps alone, the same bench gave
VBP steps of 4.7 mV to 6.9 mV and missed both current rows, with 15.5 % during the event at tt and 125 °C and
6.5 % after 2 ns at ss and -40 °C (``study/vbp/results.rst``, Section 2).
Holding each line in turn shows that VBP moves the static slice's current,
while the 33 mV to 40 mV step on VBC moves it by at most 2.1 % directly and
reaches VBP at about 6 % of its size. The fill of the rule was chosen from a
sweep of ideal capacitors per x1 source in the same study (Section 4).

The VBP step is compared once with a hand calculation in
``study/vbp/results.rst``, Section 6, on the bench with the taps alone:
the charge that one slice sends into VBP per edge in the same bench, times
400, over the line capacitance of 400 slices and 80 taps. With VBC held,
the simulated step lies 4 % to 10 % above that calculation, and the rest of
the step with VBC free comes from VBC.

5 Static current
================

``benches/static.sp`` puts ``csl_inv_x1``, ``csl_buf_x2`` and
``csl2cmos_x1`` each on its own supply source, drives their inputs from one
x1 stage so that they see the levels that a stage drives, and solves the
operating point with the input low and high. ``benches/static_measure.py``
reports each cell's difference between the two currents as a percentage of
the smaller. The figures are given in the following table.

======  =======  ========================  ========================  ========================
corner  temp     csl_inv_x1                csl_buf_x2                csl2cmos_x1
                 low / high µA, spread     low / high µA, spread     low / high µA, spread
======  =======  ========================  ========================  ========================
tt      -40 °C   17.66 / 18.01, 2.01 %     53.68 / 53.32, 0.67 %     35.67 / 36.03, 1.00 %
tt      27 °C    14.52 / 14.80, 1.92 %     44.13 / 43.85, 0.64 %     29.33 / 29.61, 0.95 %
tt      125 °C   11.07 / 11.28, 1.87 %     33.64 / 33.43, 0.62 %     22.45 / 22.65, 0.91 %
ss      -40 °C   9.51 / 9.71, 2.10 %       28.94 / 28.74, 0.69 %     19.23 / 19.43, 1.04 %
ss      27 °C    8.25 / 8.40, 1.83 %       25.04 / 24.89, 0.61 %     16.64 / 16.79, 0.91 %
ss      125 °C   6.73 / 6.85, 1.77 %       20.43 / 20.32, 0.59 %     13.60 / 13.72, 0.87 %
======  =======  ========================  ========================  ========================

Every spread is within 5 %. An x1 stage draws more with its output low,
where M_C and M_P see a larger drop. The two stages of ``csl_buf_x2`` sit
in opposite states, so their differences mostly cancel. ``csl2cmos_x1``
draws about 2I in either state, because exactly one of its two M_I branches
conducts, and its spread is that of its x1 input stage over twice the
current. A word of 32 x1 outputs switching together moves the supply by
about 9 µA at tt and 27 °C.

6 Not run
=========

The fast corner, the restorer's own supply spike, the bias lines with
mismatch and the start-up of the bias slice on a line that holds the fill
of the rule were not run. The spike of an x1 stage on a step input is
printed but has no row, and reaches 1.040 I at fan-out one at tt and
125 °C.
