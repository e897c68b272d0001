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

``.ci/run`` was run on a fresh clone of commit 3171ffd, which adds the
model module, the fit of the device parameters and the design procedure,
with CI=true and an empty HOME, restricted to 2 cores with ``taskset -c
0,1`` on a machine with 8 cores, whose other cores ran no simulation at
the time. The second column is the same command on a fresh clone of commit
0686381, which documents the bias slice of commit 964cf05, and the third
the same on 964cf05 while schematic runs of ``study/start`` shared the
machine. The 8-core run was not repeated for these commits. The times are
the stage lines that ``.ci/run`` printed, in seconds, and the whole run is
their sum. Each run ended with SIGNOFF OPEN and exit status 0.

=========  ===============  ===============  ===============  ================================
stage      2 cores,         2 cores,         2 cores,         budget on 2 cores
           3171ffd          0686381          964cf05, loaded
=========  ===============  ===============  ===============  ================================
install    11               11               12               none stated
tests      21               17               17               pytest under 5 min
build      7                0                1                build, extraction and characterisation under 12 min
block      4                4                4                routed block under 5 min
signoff    1369             1295             1501             library configuration under 30 min
model      2                none             none             none stated
whole run  1414             1327             1535             under 60 min
=========  ===============  ===============  ===============  ================================

The install stage depends on the package registries more than on the core
count. The build stage now also fits the model's device parameters with
ngspice (36 runs) and runs the design procedure, 7 s in all, and the model
stage compares the model with the levels bench of the signoff run. In the
run of 3171ffd the spec check took 1315 s of the signoff stage, against
1242 s for 0686381 with the same benches and cells; the five stretch rows
that the model reads add no simulation. For 4e8cc27, before the bias
slice was changed, it took 852 s. The bias bench's 400-slice line holds
the rule's 167 fills beside the 80 taps, and the bias slice has 73
devices. The spec check also runs the levels bench
on 30 mismatch samples at tt and ss, -40 and 125 °C (120 runs) beside the
nominal runs, and the spike, vbp and static benches, each at six
corner-temperatures. In the run of 3171ffd the logic check took 520 s
alongside, abutment 48 s, DRC 31 s, the faults check 54 s and the routed
check 38 s. The block stage and the routed check are described in
``doc/block.rst``. The signoff stage uses 76 % of its 30-minute budget on
2 cores.

2 Estimate for later releases
=============================

This landing signs off nine cells and a routed block without Liberty, and
uses 24 minutes of the 60-minute budget on 2 cores, almost all of them in
signoff. The schematic and extracted studies under ``study/`` are not part of CI.
The costs that will grow are the characterisation runs and signoff's logic
and arcs checks, which simulate every cell at two corners, the spec
benches for each new cell, and the Gv configuration. The routed check
grows with the block, whose DRC and LVS take 49 s on 2 cores now. The
spec check's 22 minutes leave little room in the library configuration's
30 minutes for the benches of new cells. The stage times must be
measured again on 2 cores when Liberty lands.
