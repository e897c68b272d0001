.. ----------------------------------------------------------------------------
.. ci_time.rst    stage times of the CI run
.. ----------------------------------------------------------------------------

==============
ZOLIN CI time
==============

``.ci/run`` installs its packages, runs the tests, builds every cell from
source and runs ``signoff run signoff/zolin.toml`` whole. It prints the time
of each stage. The plan's budgets are stated for the 2-core CI host.

1 Measured stage times
======================

Two runs of ``.ci/run`` were made on fresh clones of main with CI=true and
an empty HOME, on a machine with 8 cores, after ``csl2cmos_x1``, the fill
cells and the spike, vbp and static benches landed and the locked limits
gained the five levels rows under mismatch and the bias rows. The first ran
at commit f05b622 restricted to 2 cores with ``taskset -c 0,1``. The second
ran at commit 74b44a0, which changes only the measurement scripts' run
folder lookup, the vbp study and the documents, on all 8 cores. The times
are the stage lines that ``.ci/run`` printed, in seconds, and the whole run
is their sum. Both ended with SIGNOFF OPEN and exit status 0.

=========  ==========  ==========  ================================
stage      8 cores     2 cores     budget on 2 cores
=========  ==========  ==========  ================================
install    13          11          none stated
tests      12          10          pytest under 5 min
build      0           0           build, extraction and characterisation under 12 min
signoff    208         736         library configuration under 30 min
whole run  233         757         under 60 min
=========  ==========  ==========  ================================

The install stage depends on the package registries more than on the core
count. On 2 cores the spec check took 709 s of the signoff stage. It runs
the levels bench on 30 mismatch samples at tt and ss, -40 and 125 °C (120
runs) beside the nominal runs, the bias bench with its eight start-up and
six step transients, and the spike, vbp and static benches, each at six
corner-temperatures. One spike run takes about 75 s and one vbp run about
3.5 s on one core, and a static run well under a second. The logic check
took 255 s alongside, and DRC and abutment about 30 s each. The faults
check took 26 s. The signoff stage took 269 s on 2 cores at commit c53c2f9,
before the mismatch rows and the three benches.

2 Estimate for later releases
=============================

This landing signs off nine cells without Liberty or a routed block, and
uses 13 minutes of the 60-minute budget on 2 cores, 12 of them in signoff.
The schematic and extracted studies under ``study/`` are not part of CI.
The costs that will grow are the characterisation runs and signoff's logic
and arcs checks, which simulate every cell at two corners, the spec
benches for each new cell, and the Gv configuration. The stage times must
be measured again on 2 cores when Liberty and the routed block land.
