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
The first column is commit 437e3b5, which added the Gv study. The second
is commit c022a71, which added the Liberty files, the verilog specify
blocks and the timing stage. Its timing stage stopped after 10 s because
the chain check found no extracted netlists, so that run exited 1, and
the stage now extracts them first. The third is commit b0ffc8b, which
added make proof and the faults cold_only and hot_only. Its signoff stage
took 2478 s, of which the faults check's 1082 s ran after the spec check,
and the whole run took 64 minutes, over the budget. The two sampled
faults then became release entries (doc/proof.rst, Section 5), which
removes about 1000 s from the signoff stage. The other cores ran
simulations of the studies during all three runs. The times are the stage lines
that ``.ci/run`` printed, in seconds, and the whole run is their sum.

=========  ===============  ===============  ===============  ================================
stage      2 cores,         2 cores,         2 cores,         budget on 2 cores
           437e3b5          c022a71          b0ffc8b
=========  ===============  ===============  ===============  ================================
install    12               14               12               none stated
tests      30               36               34               pytest under 5 min
build      6                7                7                build, extraction and characterisation under 12 min
block      4                4                4                routed block under 5 min
signoff    1349             1497             2478             library configuration under 30 min
timing     none             10               85               none stated
proof      none             none             610              none stated
model      2                2                2                none stated
gv         531              656              627              none stated
gvstudy    6                9                6                none stated
whole run  1940             2235             3865             under 60 min
=========  ===============  ===============  ===============  ================================

The Liberty files are committed and not characterised again in CI. ``make
liberty`` took 5 min 38 s on 6 cores for both corners (180 edge runs), so
about 17 minutes on 2 cores, which the build budget would not hold beside
extraction. signoff's arcs check simulates its own grid points of the
committed files in every run, 98 s to 116 s alongside the spec check. The
timing stage runs the static bench at both corners and the x1 chain at tt
and ss. The proof stage runs the levels bench at 0 and 85 °C at both
corners, 124 runs with the sampled ones, about 10 s of one core each.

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

Without the two sampled faults the run of b0ffc8b would have taken about
48 minutes of the 60 on 2 cores. The signoff stage stays within its 30
minutes only while its spec check does, and that check holds the levels
bench on 120 sampled runs, the bias, spike, vbp and static benches, and
every new cell's rows. Each further fault on a sampled row costs about 8
minutes on 2 cores, and each further proof temperature about 5 minutes.
New cells add to the logic and arcs checks, which ran 546 s and 116 s
alongside the spec check. The stage times must be measured again on
2 cores at the next landing.
