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

Two runs of ``.ci/run`` were made on fresh clones of main at commit c53c2f9,
after the levels bench, ``csl_buf_x2`` and the faults md_diode_open and
gv_inverted landed, with CI=true and an empty HOME, on a machine with 8
cores. The first ran on all 8 cores, and the second was restricted to 2
cores with ``taskset -c 0,1``. The times are the stage lines that
``.ci/run`` printed, in seconds, and the whole run is their sum. Both ended
with SIGNOFF OPEN and exit status 0.

=========  ==========  ==========  ================================
stage      8 cores     2 cores     budget on 2 cores
=========  ==========  ==========  ================================
install    14          16          none stated
tests      7           8           pytest under 5 min
build      0           0           build, extraction and characterisation under 12 min
signoff    88          269         library configuration under 30 min
whole run  109         293         under 60 min
=========  ==========  ==========  ================================

The install stage depends on the package registries more than on the core
count. On 2 cores, signoff ran the logic and spec checks side by side for
238 s, and these are led by the bias bench, which runs its eight start-up
and six step transients at six corner-temperatures for both checks. DRC
and abutment took 34 s each, alongside, and the three faults 30 s. The
signoff stage took 222 s on 2 cores at commit 502a867, when the bias slice
had landed and the levels bench, ``csl_buf_x2`` and the two new faults had
not.

2 Estimate for later releases
=============================

This landing signs off four cells without Liberty, a routed block or the
spike, vbp and static benches, and uses 5 minutes of the 60-minute budget
on 2 cores. The schematic runs of ``study/cascode``, ``study/bias`` and
``study/levels`` are not part of CI. The costs that will grow are the
characterisation runs and signoff's logic and arcs checks, which simulate
every cell at two corners, and the spec benches at three temperatures. A
vbp bench of 400 switching slices made of one slice and current-controlled
sources, as the bias bench builds its line, costs about as much as one
bias run. The stage times must be measured again on 2 cores when Liberty
and the benches land.
