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

``.ci/run`` was run on fresh clones with CI=true and an empty HOME,
restricted to 2 cores with ``taskset -c 0,1`` on a machine with 8 cores.
The first column is commit 437e3b5, which adds the Gv study's ten variants
and ``signoff run signoff/zolin_gv.toml`` after the library's
configuration; the Gv study's benches ran on the other cores meanwhile.
Its gv stage ended in SIGNOFF FAIL, because that configuration had no
binding row yet; the two rows on x1's step spikes were added after it,
and the step deck was changed so that each stage's step spans its own
levels, which keeps the same twelve runs. The second column is commit
3171ffd (the model module) and the third 0686381 (the bias slice's docs),
whose other cores ran no simulation. The 8-core run was not repeated for
these commits. The times are the stage lines that ``.ci/run`` printed, in
seconds, and the whole run is their sum.

=========  ===============  ===============  ===============  ================================
stage      2 cores,         2 cores,         2 cores,         budget on 2 cores
           437e3b5          3171ffd          0686381
=========  ===============  ===============  ===============  ================================
install    12               11               11               none stated
tests      30               21               17               pytest under 5 min
build      6                7                0                build, extraction and characterisation under 12 min
block      4                4                4                routed block under 5 min
signoff    1349             1369             1295             library configuration under 30 min
model      2                2                none             none stated
gv         531              none             none             none stated
gvstudy    6                none             none             none stated
whole run  1940             1414             1327             under 60 min
=========  ===============  ===============  ===============  ================================

The install stage depends on the package registries more than on the core
count. The build stage also fits the model's device parameters with
ngspice (36 runs), runs the design procedure and draws the Gv variants,
and the model stage compares the model with the levels bench of the
signoff run. The gv stage signs off the ten variants, whose DRC, LVS and
extraction take under 30 s, and spends the rest on the levels and step
decks at tt and ss, -40, 27 and 125 °C (twelve runs); the gvstudy stage
fits M_D at each variant's length (30 runs) and compares. In the run of
3171ffd the spec check took 1315 s of the signoff stage, against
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
``doc/block.rst``. The signoff stage used 75 % to 76 % of its 30-minute
budget on 2 cores in both runs.

2 Estimate for later releases
=============================

This landing signs off nine cells, a routed block and the ten Gv variants
without Liberty, and uses 32 minutes of the 60-minute budget on 2 cores,
almost all of them in the two signoff runs. The schematic and extracted
studies under ``study/`` are not part of CI. The costs that will grow are the characterisation runs and signoff's logic
and arcs checks, which simulate every cell at two corners, the spec
benches for each new cell, and the Gv configuration. The routed check
grows with the block, whose DRC and LVS took 38 s to 49 s on 2 cores. The
spec check's 22 minutes leave little room in the library configuration's
30 minutes for the benches of new cells. The stage times must be
measured again on 2 cores when Liberty lands.
