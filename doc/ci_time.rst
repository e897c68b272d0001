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

``.ci/run`` was run on a fresh clone of commit 4e8cc27, which resizes M_L
and M_D of the x1 stage for the rows under mismatch, with CI=true and an
empty HOME, restricted to 2 cores with ``taskset -c 0,1`` on a machine with
8 cores. The other 6 cores ran the mismatch trial of ``study/mismatch``
at the same time, so the run shared the memory and the disk with it. The
8-core column is the run of commit ae4704c, which added the routed block;
it was not repeated for this commit. The times are the stage lines that
``.ci/run`` printed, in seconds, and the whole run is their sum. Each run
ended with SIGNOFF OPEN and exit status 0.

=========  ===============  ===============  ================================
stage      8 cores,         2 cores,         budget on 2 cores
           ae4704c          4e8cc27
=========  ===============  ===============  ================================
install    10               14               none stated
tests      10               18               pytest under 5 min
build      0                0                build, extraction and characterisation under 12 min
block      4                5                routed block under 5 min
signoff    206              886              library configuration under 30 min
whole run  230              923              under 60 min
=========  ===============  ===============  ================================

The install stage depends on the package registries more than on the core
count. On 2 cores the spec check took 852 s of the signoff stage, against
703 s for ae4704c on a host without other load. It runs the levels bench
on 30 mismatch samples at tt and ss, -40 and 125 °C (120 runs) beside the
nominal runs, the bias bench with its eight start-up and six step
transients, and the spike, vbp and static benches, each at six
corner-temperatures. The logic check took 308 s alongside, abutment 62 s,
the routed check 54 s, the faults check 33 s and DRC 21 s. The block stage
and the routed check are described in ``doc/block.rst``.

2 Estimate for later releases
=============================

This landing signs off nine cells and a routed block without Liberty, and
uses 15 minutes of the 60-minute budget on 2 cores, almost all of them in
signoff.
The schematic and extracted studies under ``study/`` are not part of CI.
The costs that will grow are the characterisation runs and signoff's logic
and arcs checks, which simulate every cell at two corners, the spec
benches for each new cell, and the Gv configuration. The routed check
grows with the block, whose DRC and LVS take 54 s on 2 cores now. The
stage times must be measured again on 2 cores when Liberty lands.
