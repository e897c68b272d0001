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

Two runs of ``.ci/run`` were made on fresh clones of main (commit 502a867,
whose layouts equal those of the last commit) after the bias slice landed,
with CI=true and an empty HOME, on a machine with 8 cores. The first was
restricted to 2 cores with ``taskset -c 0,1``, and the second ran on all 8
cores. The times are the stage lines that ``.ci/run`` printed, in seconds,
and the whole run is the wall time that ``time`` reported. Both ended with
SIGNOFF OPEN and exit status 0.

=========  ==========  ==========  ================================
stage      8 cores     2 cores     budget on 2 cores
=========  ==========  ==========  ================================
install    12          10          none stated
tests      5           4           pytest under 5 min
build      1           1           build, extraction and characterisation under 12 min
signoff    63          222         library configuration under 30 min
whole run  81          237         under 60 min
=========  ==========  ==========  ================================

The install stage depends on the package registries more than on the core
count. The signoff stage is now led by the bias bench, which runs its
eight start-up and six step transients at six corner-temperatures for both
the spec and the logic check of ``csl_bias_ref``. On 2 cores that took
219 s of the 222 s, against 16 s for the whole signoff stage before.

2 Estimate for later releases
=============================

This landing signs off three cells without Liberty, a routed block or the
levels, spike, vbp and static benches, and uses 4 minutes of the 60-minute
budget on 2 cores. The schematic runs of ``study/cascode`` and
``study/bias`` are not part of CI. The costs that will grow are the
characterisation runs and signoff's logic and arcs checks, which simulate
every cell at two corners, and the spec benches at three temperatures. A
vbp bench of 400 switching slices made of one slice and current-controlled
sources, as the bias bench builds its line, costs about as much as one
bias run. The stage times must be measured again on 2 cores when Liberty
and the benches land.
