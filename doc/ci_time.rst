.. ----------------------------------------------------------------------------
.. ci_time.rst    stage times of the CI run
.. ----------------------------------------------------------------------------

==============
ZOLIN CI time
==============

``.ci/run`` installs its packages, runs the tests, builds every cell from
source, places and routes the test block and runs ``signoff run
signoff/zolin.toml`` whole. It prints the time of each stage. The plan's
budgets are stated for the 2-core CI host.

1 Measured stage times
======================

Two runs of ``.ci/run`` were made on fresh clones of commit ae4704c, which
adds the routed block, with CI=true and an empty HOME, on a machine with 8
cores. The first was restricted to 2 cores with ``taskset -c 0,1``, and the
second ran on all 8. The times are the stage lines that ``.ci/run``
printed, in seconds, and the whole run is their sum. Both ended with
SIGNOFF OPEN and exit status 0.

=========  ==========  ==========  ================================
stage      8 cores     2 cores     budget on 2 cores
=========  ==========  ==========  ================================
install    10          12          none stated
tests      10          11          pytest under 5 min
build      0           1           build, extraction and characterisation under 12 min
block      4           5           routed block under 5 min
signoff    206         729         library configuration under 30 min
whole run  230         758         under 60 min
=========  ==========  ==========  ================================

The install stage depends on the package registries more than on the core
count. On 2 cores the spec check took 703 s of the signoff stage. It runs
the levels bench on 30 mismatch samples at tt and ss, -40 and 125 °C (120
runs) beside the nominal runs, the bias bench with its eight start-up and
six step transients, and the spike, vbp and static benches, each at six
corner-temperatures. One spike run takes about 75 s and one vbp run about
3.5 s on one core, and a static run well under a second. The logic check
took 267 s alongside, abutment 51 s, the routed check 38 s, and DRC 26 s.
The faults check took 25 s. The block stage and the routed check are
described in ``doc/block.rst``. Both runs wrote the same DEF.

2 Estimate for later releases
=============================

This landing signs off nine cells and a routed block without Liberty, and
uses 13 minutes of the 60-minute budget on 2 cores, 12 of them in signoff.
The schematic and extracted studies under ``study/`` are not part of CI.
The costs that will grow are the characterisation runs and signoff's logic
and arcs checks, which simulate every cell at two corners, the spec
benches for each new cell, and the Gv configuration. The routed check
grows with the block, whose DRC and LVS take 38 s on 2 cores now. The
stage times must be measured again on 2 cores when Liberty lands.
