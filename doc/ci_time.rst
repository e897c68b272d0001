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

Two runs of ``.ci/run`` were made on fresh clones of main after the
cascoded current source landed, with CI=true and an empty HOME, on a
machine with 8 cores. The first ran on all 8 cores, and the second was
restricted to 2 cores with ``taskset -c 0,1``. The times are the stage
lines that ``.ci/run`` printed, in seconds, and the whole run is the wall
time that ``time`` reported.

=========  ==========  ==========  ================================
stage      8 cores     2 cores     budget on 2 cores
=========  ==========  ==========  ================================
install    13          11          none stated
tests      0           1           pytest under 5 min
build      1           0           build, extraction and characterisation under 12 min
signoff    8           16          library configuration under 30 min
whole run  23          28          under 60 min
=========  ==========  ==========  ================================

The install stage depends on the package registries more than on the core
count. The signoff stage doubles on 2 cores because its DRC, abutment and
fault runs share the cores.

2 Estimate for later releases
=============================

This landing signs off two cells without Liberty, benches or a routed block,
so it uses well under 1 % of the 2-core budget. The extracted runs of
``study/cascode`` are not part of CI. One ``run.sh extracted`` took 78 s
under ``taskset -c 0,1``, and it repeats the figures of the earlier run to
the last printed digit. The costs that will grow are
the characterisation runs and signoff's logic and arcs checks, which simulate
every cell at two corners, and the spec benches at three temperatures. The
stage times must be measured again on 2 cores when Liberty and the benches
land.
