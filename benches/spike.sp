spike: supply current spike of an x1 stage, driven and stepped, with sg13g2_inv_1 beside
* ------------------------------------------------------------------------------
* spike.sp    supply current spike of an x1 stage
* ------------------------------------------------------------------------------

.param low  = 0.08
.param high = {0.72 * vdd}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The stages under test follow xbias, on which nothing switches. Drivers and
* loads share a second bias slice with a row's taps, because their kicks move
* that VBC by several mV for over 10 ns, which the measured currents would
* otherwise carry.
vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref
xline vdd 0 vbp_line vbc_line csl_bias_ref
xtap1 vdd 0 vbp_line vbc_line csl_tap
xtap2 vdd 0 vbp_line vbc_line csl_tap
xtap3 vdd 0 vbp_line vbc_line csl_tap
xtap4 vdd 0 vbp_line vbc_line csl_tap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Every source rises at 2.5 ns and falls at 14.5 ns. Each phase lasts 12 ns
* because the current after a rising x1 output settles slowly, most at ss
* and 125 C, and spike_measure.py needs it still for the last 2 ns.
vcsl  csl  0 pwl(0 {low} 2.5n {low} 2.6n {high} 14.5n {high} 14.6n {low})
vkit  kit  0 pwl(0 0 2.5n 0 2.6n {vdd} 14.5n {vdd} 14.6n 0)

* The step is a tanh, 10-90 % in 1 ps. A ramp's corners make the integrator
* ring in the supply current for a few samples after a 1 ps edge.
.param tau = {1p / 2.197}
bstep step 0 v = {low} + ({high} - {low}) * 0.5 * (tanh((time - 2.5n) / {tau}) - tanh((time - 14.5n) / {tau}))

* ------------------------------------------------------------------------------
* x1 stage driven through two x1 stages, rated load
* ------------------------------------------------------------------------------
* Each stage under test has its own supply, and its VBP and VBC follow that
* supply through unity-gain sources, so the gate-drain currents of M_P and
* M_C return through the measured supply as they would through the line
* decoupling.
xshape_rated csl     a1_rated vdd 0 vbp_line vbc_line csl_inv_x1
xdrive_rated a1_rated a_rated vdd 0 vbp_line vbc_line csl_inv_x1
vdut_rated   d_rated 0 {vdd}
ep_rated     d_rated p_rated vdd vbp 1
ec_rated     d_rated c_rated vdd vbc 1
xdut_rated   a_rated y_rated d_rated 0 p_rated c_rated csl_inv_x1
xl1_rated    y_rated z1_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl2_rated    y_rated z2_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl3_rated    y_rated z3_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl4_rated    y_rated z4_rated vdd 0 vbp_line vbc_line csl_inv_x1
cw_rated     y_rated 0 2f

* ------------------------------------------------------------------------------
* x1 stage driven through two x1 stages, fan-out one
* ------------------------------------------------------------------------------
xshape_fo1 csl    a1_fo1 vdd 0 vbp_line vbc_line csl_inv_x1
xdrive_fo1 a1_fo1 a_fo1  vdd 0 vbp_line vbc_line csl_inv_x1
vdut_fo1   d_fo1 0 {vdd}
ep_fo1     d_fo1 p_fo1 vdd vbp 1
ec_fo1     d_fo1 c_fo1 vdd vbc 1
xdut_fo1   a_fo1 y_fo1 d_fo1 0 p_fo1 c_fo1 csl_inv_x1
xl1_fo1    y_fo1 z1_fo1 vdd 0 vbp_line vbc_line csl_inv_x1

* ------------------------------------------------------------------------------
* x1 stage on a 1 ps step, rated load
* ------------------------------------------------------------------------------
vdut_rated_step d_rated_step 0 {vdd}
ep_rated_step   d_rated_step p_rated_step vdd vbp 1
ec_rated_step   d_rated_step c_rated_step vdd vbc 1
xdut_rated_step step y_rated_step d_rated_step 0 p_rated_step c_rated_step csl_inv_x1
xl1_rated_step  y_rated_step z1_rated_step vdd 0 vbp_line vbc_line csl_inv_x1
xl2_rated_step  y_rated_step z2_rated_step vdd 0 vbp_line vbc_line csl_inv_x1
xl3_rated_step  y_rated_step z3_rated_step vdd 0 vbp_line vbc_line csl_inv_x1
xl4_rated_step  y_rated_step z4_rated_step vdd 0 vbp_line vbc_line csl_inv_x1
cw_rated_step   y_rated_step 0 2f

* ------------------------------------------------------------------------------
* x1 stage on a 1 ps step, fan-out one
* ------------------------------------------------------------------------------
vdut_fo1_step d_fo1_step 0 {vdd}
ep_fo1_step   d_fo1_step p_fo1_step vdd vbp 1
ec_fo1_step   d_fo1_step c_fo1_step vdd vbc 1
xdut_fo1_step step y_fo1_step d_fo1_step 0 p_fo1_step c_fo1_step csl_inv_x1
xl1_fo1_step  y_fo1_step z1_fo1_step vdd 0 vbp_line vbc_line csl_inv_x1

* ------------------------------------------------------------------------------
* sg13g2_inv_1 driven through sg13g2_inv_1, both loads
* ------------------------------------------------------------------------------
xkdrive_rated a_kit_rated kit vdd 0 sg13g2_inv_1
vkit_rated    d_kit_rated 0 {vdd}
xkit_rated    y_kit_rated a_kit_rated d_kit_rated 0 sg13g2_inv_1
xl1_kit_rated y_kit_rated z1_kit_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl2_kit_rated y_kit_rated z2_kit_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl3_kit_rated y_kit_rated z3_kit_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl4_kit_rated y_kit_rated z4_kit_rated vdd 0 vbp_line vbc_line csl_inv_x1
cw_kit_rated  y_kit_rated 0 2f

xkdrive_fo1 a_kit_fo1 kit vdd 0 sg13g2_inv_1
vkit_fo1    d_kit_fo1 0 {vdd}
xkit_fo1    y_kit_fo1 a_kit_fo1 d_kit_fo1 0 sg13g2_inv_1
xl1_kit_fo1 y_kit_fo1 z1_kit_fo1 vdd 0 vbp_line vbc_line csl_inv_x1

.control
set num_threads = 1
set numdgt = 7
set wr_singlescale
set wr_vecnames
option noinit
option method=gear

tran 1p 26.5n 0 1p

let rated      = -i(vdut_rated)
let fo1        = -i(vdut_fo1)
let rated_step = -i(vdut_rated_step)
let fo1_step   = -i(vdut_fo1_step)
let kit_rated  = -i(vkit_rated)
let kit_fo1    = -i(vkit_fo1)
wrdata spike.txt v(csl) v(step) v(kit) rated fo1 rated_step fo1_step kit_rated kit_fo1 v(y_rated) v(y_fo1) v(y_rated_step) v(y_fo1_step) v(y_kit_rated) v(y_kit_fo1)
.endc

.end
