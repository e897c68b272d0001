delay: step delays and step spikes of x1 and the Gv study's variants
* ------------------------------------------------------------------------------
* delay.sp    step delays and spikes of x1 and each variant
* ------------------------------------------------------------------------------


* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The stages under test follow xbias, on which nothing switches; their
* loads and the swept copies share a second bias slice with a row's taps.
vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref
xline vdd 0 vbp_line vbc_line csl_bias_ref
xtap1 vdd 0 vbp_line vbc_line csl_tap
xtap2 vdd 0 vbp_line vbc_line csl_tap
xtap3 vdd 0 vbp_line vbc_line csl_tap
xtap4 vdd 0 vbp_line vbc_line csl_tap

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* A tanh, 10-90 % in 1 ps, rising at 1 ns and falling at 6 ns. Each stage's
* step spans its own V_OL to V_OH, which the control section finds on its
* swept copy before the transient, as Table I and equations (1) to (8)
* assume. The kit inverter's spans the rails.
.param tau = {1p / 2.197}
.func edge(t) {0.5 * (tanh((t - 1n) / tau) - tanh((t - 6n) / tau))}
bkit  kit  0 v = {vdd} * edge(time)
vsweep a 0 0
.param low_x1 = 0.08 high_x1 = {0.72 * vdd}
bstep_x1 step_x1 0 v = {low_x1} + ({high_x1} - {low_x1}) * edge(time)
.param low_gv2 = 0.08 high_gv2 = {0.72 * vdd}
bstep_gv2 step_gv2 0 v = {low_gv2} + ({high_gv2} - {low_gv2}) * edge(time)
.param low_gv3 = 0.08 high_gv3 = {0.72 * vdd}
bstep_gv3 step_gv3 0 v = {low_gv3} + ({high_gv3} - {low_gv3}) * edge(time)
.param low_gv4 = 0.08 high_gv4 = {0.72 * vdd}
bstep_gv4 step_gv4 0 v = {low_gv4} + ({high_gv4} - {low_gv4}) * edge(time)
.param low_gv5 = 0.08 high_gv5 = {0.72 * vdd}
bstep_gv5 step_gv5 0 v = {low_gv5} + ({high_gv5} - {low_gv5}) * edge(time)
.param low_gv6 = 0.08 high_gv6 = {0.72 * vdd}
bstep_gv6 step_gv6 0 v = {low_gv6} + ({high_gv6} - {low_gv6}) * edge(time)
.param low_gv2_cascode = 0.08 high_gv2_cascode = {0.72 * vdd}
bstep_gv2_cascode step_gv2_cascode 0 v = {low_gv2_cascode} + ({high_gv2_cascode} - {low_gv2_cascode}) * edge(time)
.param low_gv3_cascode = 0.08 high_gv3_cascode = {0.72 * vdd}
bstep_gv3_cascode step_gv3_cascode 0 v = {low_gv3_cascode} + ({high_gv3_cascode} - {low_gv3_cascode}) * edge(time)
.param low_gv4_cascode = 0.08 high_gv4_cascode = {0.72 * vdd}
bstep_gv4_cascode step_gv4_cascode 0 v = {low_gv4_cascode} + ({high_gv4_cascode} - {low_gv4_cascode}) * edge(time)
.param low_gv5_cascode = 0.08 high_gv5_cascode = {0.72 * vdd}
bstep_gv5_cascode step_gv5_cascode 0 v = {low_gv5_cascode} + ({high_gv5_cascode} - {low_gv5_cascode}) * edge(time)
.param low_gv6_cascode = 0.08 high_gv6_cascode = {0.72 * vdd}
bstep_gv6_cascode step_gv6_cascode 0 v = {low_gv6_cascode} + ({high_gv6_cascode} - {low_gv6_cascode}) * edge(time)

* ------------------------------------------------------------------------------
* Stages on the step, each on its own supply, rated load
* ------------------------------------------------------------------------------
* VBP and VBC follow each stage's own supply through unity-gain sources, so
* that the gate-drain currents of its PMOS return through the measured
* supply as they would through the line decoupling. The load is four x1
* inputs and 2 fF. A swept copy of each gives its V_TH.

vdut_x1 d_x1 0 {vdd}
ep_x1   d_x1 p_x1 vdd vbp 1
ec_x1   d_x1 c_x1 vdd vbc 1
xdut_x1 step_x1 y_x1 d_x1 0 p_x1 c_x1 csl_inv_x1
xl1_x1  y_x1 z1_x1 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_x1  y_x1 z2_x1 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_x1  y_x1 z3_x1 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_x1  y_x1 z4_x1 vdd 0 vbp_line vbc_line csl_inv_x1
cw_x1   y_x1 0 2f
xs_x1   a ys_x1 vdd 0 vbp_line vbc_line csl_inv_x1

vdut_gv2 d_gv2 0 {vdd}
ep_gv2   d_gv2 p_gv2 vdd vbp 1
ec_gv2   d_gv2 c_gv2 vdd vbc 1
xdut_gv2 step_gv2 y_gv2 d_gv2 0 p_gv2 c_gv2 csl_inv_gv2
xl1_gv2  y_gv2 z1_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv2  y_gv2 z2_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv2  y_gv2 z3_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv2  y_gv2 z4_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv2   y_gv2 0 2f
xs_gv2   a ys_gv2 vdd 0 vbp_line vbc_line csl_inv_gv2

vdut_gv3 d_gv3 0 {vdd}
ep_gv3   d_gv3 p_gv3 vdd vbp 1
ec_gv3   d_gv3 c_gv3 vdd vbc 1
xdut_gv3 step_gv3 y_gv3 d_gv3 0 p_gv3 c_gv3 csl_inv_gv3
xl1_gv3  y_gv3 z1_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv3  y_gv3 z2_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv3  y_gv3 z3_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv3  y_gv3 z4_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv3   y_gv3 0 2f
xs_gv3   a ys_gv3 vdd 0 vbp_line vbc_line csl_inv_gv3

vdut_gv4 d_gv4 0 {vdd}
ep_gv4   d_gv4 p_gv4 vdd vbp 1
ec_gv4   d_gv4 c_gv4 vdd vbc 1
xdut_gv4 step_gv4 y_gv4 d_gv4 0 p_gv4 c_gv4 csl_inv_gv4
xl1_gv4  y_gv4 z1_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv4  y_gv4 z2_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv4  y_gv4 z3_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv4  y_gv4 z4_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv4   y_gv4 0 2f
xs_gv4   a ys_gv4 vdd 0 vbp_line vbc_line csl_inv_gv4

vdut_gv5 d_gv5 0 {vdd}
ep_gv5   d_gv5 p_gv5 vdd vbp 1
ec_gv5   d_gv5 c_gv5 vdd vbc 1
xdut_gv5 step_gv5 y_gv5 d_gv5 0 p_gv5 c_gv5 csl_inv_gv5
xl1_gv5  y_gv5 z1_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv5  y_gv5 z2_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv5  y_gv5 z3_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv5  y_gv5 z4_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv5   y_gv5 0 2f
xs_gv5   a ys_gv5 vdd 0 vbp_line vbc_line csl_inv_gv5

vdut_gv6 d_gv6 0 {vdd}
ep_gv6   d_gv6 p_gv6 vdd vbp 1
ec_gv6   d_gv6 c_gv6 vdd vbc 1
xdut_gv6 step_gv6 y_gv6 d_gv6 0 p_gv6 c_gv6 csl_inv_gv6
xl1_gv6  y_gv6 z1_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv6  y_gv6 z2_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv6  y_gv6 z3_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv6  y_gv6 z4_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv6   y_gv6 0 2f
xs_gv6   a ys_gv6 vdd 0 vbp_line vbc_line csl_inv_gv6

vdut_gv2_cascode d_gv2_cascode 0 {vdd}
ep_gv2_cascode   d_gv2_cascode p_gv2_cascode vdd vbp 1
ec_gv2_cascode   d_gv2_cascode c_gv2_cascode vdd vbc 1
xdut_gv2_cascode step_gv2_cascode y_gv2_cascode d_gv2_cascode 0 p_gv2_cascode c_gv2_cascode csl_inv_gv2_cascode
xl1_gv2_cascode  y_gv2_cascode z1_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv2_cascode  y_gv2_cascode z2_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv2_cascode  y_gv2_cascode z3_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv2_cascode  y_gv2_cascode z4_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv2_cascode   y_gv2_cascode 0 2f
xs_gv2_cascode   a ys_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_gv2_cascode

vdut_gv3_cascode d_gv3_cascode 0 {vdd}
ep_gv3_cascode   d_gv3_cascode p_gv3_cascode vdd vbp 1
ec_gv3_cascode   d_gv3_cascode c_gv3_cascode vdd vbc 1
xdut_gv3_cascode step_gv3_cascode y_gv3_cascode d_gv3_cascode 0 p_gv3_cascode c_gv3_cascode csl_inv_gv3_cascode
xl1_gv3_cascode  y_gv3_cascode z1_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv3_cascode  y_gv3_cascode z2_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv3_cascode  y_gv3_cascode z3_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv3_cascode  y_gv3_cascode z4_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv3_cascode   y_gv3_cascode 0 2f
xs_gv3_cascode   a ys_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_gv3_cascode

vdut_gv4_cascode d_gv4_cascode 0 {vdd}
ep_gv4_cascode   d_gv4_cascode p_gv4_cascode vdd vbp 1
ec_gv4_cascode   d_gv4_cascode c_gv4_cascode vdd vbc 1
xdut_gv4_cascode step_gv4_cascode y_gv4_cascode d_gv4_cascode 0 p_gv4_cascode c_gv4_cascode csl_inv_gv4_cascode
xl1_gv4_cascode  y_gv4_cascode z1_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv4_cascode  y_gv4_cascode z2_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv4_cascode  y_gv4_cascode z3_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv4_cascode  y_gv4_cascode z4_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv4_cascode   y_gv4_cascode 0 2f
xs_gv4_cascode   a ys_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_gv4_cascode

vdut_gv5_cascode d_gv5_cascode 0 {vdd}
ep_gv5_cascode   d_gv5_cascode p_gv5_cascode vdd vbp 1
ec_gv5_cascode   d_gv5_cascode c_gv5_cascode vdd vbc 1
xdut_gv5_cascode step_gv5_cascode y_gv5_cascode d_gv5_cascode 0 p_gv5_cascode c_gv5_cascode csl_inv_gv5_cascode
xl1_gv5_cascode  y_gv5_cascode z1_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv5_cascode  y_gv5_cascode z2_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv5_cascode  y_gv5_cascode z3_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv5_cascode  y_gv5_cascode z4_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv5_cascode   y_gv5_cascode 0 2f
xs_gv5_cascode   a ys_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_gv5_cascode

vdut_gv6_cascode d_gv6_cascode 0 {vdd}
ep_gv6_cascode   d_gv6_cascode p_gv6_cascode vdd vbp 1
ec_gv6_cascode   d_gv6_cascode c_gv6_cascode vdd vbc 1
xdut_gv6_cascode step_gv6_cascode y_gv6_cascode d_gv6_cascode 0 p_gv6_cascode c_gv6_cascode csl_inv_gv6_cascode
xl1_gv6_cascode  y_gv6_cascode z1_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv6_cascode  y_gv6_cascode z2_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv6_cascode  y_gv6_cascode z3_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv6_cascode  y_gv6_cascode z4_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv6_cascode   y_gv6_cascode 0 2f
xs_gv6_cascode   a ys_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_gv6_cascode

* ------------------------------------------------------------------------------
* sg13g2_inv_1 driven by sg13g2_inv_1 from a full-swing step, the same load
* ------------------------------------------------------------------------------
xkdrive  a_kit kit vdd 0 sg13g2_inv_1
vdut_kit d_kit 0 {vdd}
xdut_kit y_kit a_kit d_kit 0 sg13g2_inv_1
xl1_kit  y_kit z1_kit vdd 0 vbp_line vbc_line csl_inv_x1
xl2_kit  y_kit z2_kit vdd 0 vbp_line vbc_line csl_inv_x1
xl3_kit  y_kit z3_kit vdd 0 vbp_line vbc_line csl_inv_x1
xl4_kit  y_kit z4_kit vdd 0 vbp_line vbc_line csl_inv_x1
cw_kit   y_kit 0 2f

.control
set num_threads = 1
set numdgt = 6
option noinit

* ------------------------------------------------------------------------------
* V_OH, V_OL and V_TH of each stage
* ------------------------------------------------------------------------------
op
set supply = $&v(vdd)
set voh_x1 = $&v(ys_x1)
set voh_gv2 = $&v(ys_gv2)
set voh_gv3 = $&v(ys_gv3)
set voh_gv4 = $&v(ys_gv4)
set voh_gv5 = $&v(ys_gv5)
set voh_gv6 = $&v(ys_gv6)
set voh_gv2_cascode = $&v(ys_gv2_cascode)
set voh_gv3_cascode = $&v(ys_gv3_cascode)
set voh_gv4_cascode = $&v(ys_gv4_cascode)
set voh_gv5_cascode = $&v(ys_gv5_cascode)
set voh_gv6_cascode = $&v(ys_gv6_cascode)
dc vsweep 0 $supply 1m
let above_x1 = v(ys_x1) - v(a)
meas dc vth_x1 find v(a) when above_x1 = 0 fall = 1
meas dc vol_x1 find v(ys_x1) at = $voh_x1
set vth_x1 = $&vth_x1
alterparam low_x1 = $&vol_x1
alterparam high_x1 = $voh_x1
let above_gv2 = v(ys_gv2) - v(a)
meas dc vth_gv2 find v(a) when above_gv2 = 0 fall = 1
meas dc vol_gv2 find v(ys_gv2) at = $voh_gv2
set vth_gv2 = $&vth_gv2
alterparam low_gv2 = $&vol_gv2
alterparam high_gv2 = $voh_gv2
let above_gv3 = v(ys_gv3) - v(a)
meas dc vth_gv3 find v(a) when above_gv3 = 0 fall = 1
meas dc vol_gv3 find v(ys_gv3) at = $voh_gv3
set vth_gv3 = $&vth_gv3
alterparam low_gv3 = $&vol_gv3
alterparam high_gv3 = $voh_gv3
let above_gv4 = v(ys_gv4) - v(a)
meas dc vth_gv4 find v(a) when above_gv4 = 0 fall = 1
meas dc vol_gv4 find v(ys_gv4) at = $voh_gv4
set vth_gv4 = $&vth_gv4
alterparam low_gv4 = $&vol_gv4
alterparam high_gv4 = $voh_gv4
let above_gv5 = v(ys_gv5) - v(a)
meas dc vth_gv5 find v(a) when above_gv5 = 0 fall = 1
meas dc vol_gv5 find v(ys_gv5) at = $voh_gv5
set vth_gv5 = $&vth_gv5
alterparam low_gv5 = $&vol_gv5
alterparam high_gv5 = $voh_gv5
let above_gv6 = v(ys_gv6) - v(a)
meas dc vth_gv6 find v(a) when above_gv6 = 0 fall = 1
meas dc vol_gv6 find v(ys_gv6) at = $voh_gv6
set vth_gv6 = $&vth_gv6
alterparam low_gv6 = $&vol_gv6
alterparam high_gv6 = $voh_gv6
let above_gv2_cascode = v(ys_gv2_cascode) - v(a)
meas dc vth_gv2_cascode find v(a) when above_gv2_cascode = 0 fall = 1
meas dc vol_gv2_cascode find v(ys_gv2_cascode) at = $voh_gv2_cascode
set vth_gv2_cascode = $&vth_gv2_cascode
alterparam low_gv2_cascode = $&vol_gv2_cascode
alterparam high_gv2_cascode = $voh_gv2_cascode
let above_gv3_cascode = v(ys_gv3_cascode) - v(a)
meas dc vth_gv3_cascode find v(a) when above_gv3_cascode = 0 fall = 1
meas dc vol_gv3_cascode find v(ys_gv3_cascode) at = $voh_gv3_cascode
set vth_gv3_cascode = $&vth_gv3_cascode
alterparam low_gv3_cascode = $&vol_gv3_cascode
alterparam high_gv3_cascode = $voh_gv3_cascode
let above_gv4_cascode = v(ys_gv4_cascode) - v(a)
meas dc vth_gv4_cascode find v(a) when above_gv4_cascode = 0 fall = 1
meas dc vol_gv4_cascode find v(ys_gv4_cascode) at = $voh_gv4_cascode
set vth_gv4_cascode = $&vth_gv4_cascode
alterparam low_gv4_cascode = $&vol_gv4_cascode
alterparam high_gv4_cascode = $voh_gv4_cascode
let above_gv5_cascode = v(ys_gv5_cascode) - v(a)
meas dc vth_gv5_cascode find v(a) when above_gv5_cascode = 0 fall = 1
meas dc vol_gv5_cascode find v(ys_gv5_cascode) at = $voh_gv5_cascode
set vth_gv5_cascode = $&vth_gv5_cascode
alterparam low_gv5_cascode = $&vol_gv5_cascode
alterparam high_gv5_cascode = $voh_gv5_cascode
let above_gv6_cascode = v(ys_gv6_cascode) - v(a)
meas dc vth_gv6_cascode find v(a) when above_gv6_cascode = 0 fall = 1
meas dc vol_gv6_cascode find v(ys_gv6_cascode) at = $voh_gv6_cascode
set vth_gv6_cascode = $&vth_gv6_cascode
alterparam low_gv6_cascode = $&vol_gv6_cascode
alterparam high_gv6_cascode = $voh_gv6_cascode
reset

* ------------------------------------------------------------------------------
* Step delays to V_TH and supply spikes
* ------------------------------------------------------------------------------
* The trapezoidal rule rings in the supply current for many steps after a
* 1 ps edge. The spike window opens 10 ps after the step's midpoint,
* because the step's own coupling into the supply scales with its slope
* and is no part of the reference's spike.
option method=gear
tran 1p 11n 0 1p
let i_x1 = -i(vdut_x1)
meas tran st_x1 avg i_x1 from = 0.5n to = 0.99n
meas tran rise_hi_x1 max i_x1 from = 1.01n to = 5.99n
meas tran rise_lo_x1 min i_x1 from = 1.01n to = 5.99n
meas tran fall_hi_x1 max i_x1 from = 6.01n to = 11n
meas tran fall_lo_x1 min i_x1 from = 6.01n to = 11n
let i_rise_x1 = max(abs(rise_hi_x1 - st_x1), abs(rise_lo_x1 - st_x1)) / st_x1
let i_fall_x1 = max(abs(fall_hi_x1 - st_x1), abs(fall_lo_x1 - st_x1)) / st_x1
let mid_x1 = (vecmin(v(step_x1)) + vecmax(v(step_x1))) / 2
meas tran tau_f_x1 trig v(step_x1) val = $&mid_x1 rise = 1 targ v(y_x1) val = $vth_x1 fall = 1
meas tran tau_r_x1 trig v(step_x1) val = $&mid_x1 fall = 1 targ v(y_x1) val = $vth_x1 rise = 1
let tf_ps_x1 = 1e12 * tau_f_x1
let tr_ps_x1 = 1e12 * tau_r_x1
echo "x1_tau_f_ps = $&tf_ps_x1"
echo "x1_tau_r_ps = $&tr_ps_x1"
echo "x1_i_max_rise_in = $&i_rise_x1"
echo "x1_i_max_fall_in = $&i_fall_x1"
let i_gv2 = -i(vdut_gv2)
meas tran st_gv2 avg i_gv2 from = 0.5n to = 0.99n
meas tran rise_hi_gv2 max i_gv2 from = 1.01n to = 5.99n
meas tran rise_lo_gv2 min i_gv2 from = 1.01n to = 5.99n
meas tran fall_hi_gv2 max i_gv2 from = 6.01n to = 11n
meas tran fall_lo_gv2 min i_gv2 from = 6.01n to = 11n
let i_rise_gv2 = max(abs(rise_hi_gv2 - st_gv2), abs(rise_lo_gv2 - st_gv2)) / st_gv2
let i_fall_gv2 = max(abs(fall_hi_gv2 - st_gv2), abs(fall_lo_gv2 - st_gv2)) / st_gv2
let mid_gv2 = (vecmin(v(step_gv2)) + vecmax(v(step_gv2))) / 2
meas tran tau_f_gv2 trig v(step_gv2) val = $&mid_gv2 rise = 1 targ v(y_gv2) val = $vth_gv2 fall = 1
meas tran tau_r_gv2 trig v(step_gv2) val = $&mid_gv2 fall = 1 targ v(y_gv2) val = $vth_gv2 rise = 1
let tf_ps_gv2 = 1e12 * tau_f_gv2
let tr_ps_gv2 = 1e12 * tau_r_gv2
echo "gv2_tau_f_ps = $&tf_ps_gv2"
echo "gv2_tau_r_ps = $&tr_ps_gv2"
echo "gv2_i_max_rise_in = $&i_rise_gv2"
echo "gv2_i_max_fall_in = $&i_fall_gv2"
let i_gv3 = -i(vdut_gv3)
meas tran st_gv3 avg i_gv3 from = 0.5n to = 0.99n
meas tran rise_hi_gv3 max i_gv3 from = 1.01n to = 5.99n
meas tran rise_lo_gv3 min i_gv3 from = 1.01n to = 5.99n
meas tran fall_hi_gv3 max i_gv3 from = 6.01n to = 11n
meas tran fall_lo_gv3 min i_gv3 from = 6.01n to = 11n
let i_rise_gv3 = max(abs(rise_hi_gv3 - st_gv3), abs(rise_lo_gv3 - st_gv3)) / st_gv3
let i_fall_gv3 = max(abs(fall_hi_gv3 - st_gv3), abs(fall_lo_gv3 - st_gv3)) / st_gv3
let mid_gv3 = (vecmin(v(step_gv3)) + vecmax(v(step_gv3))) / 2
meas tran tau_f_gv3 trig v(step_gv3) val = $&mid_gv3 rise = 1 targ v(y_gv3) val = $vth_gv3 fall = 1
meas tran tau_r_gv3 trig v(step_gv3) val = $&mid_gv3 fall = 1 targ v(y_gv3) val = $vth_gv3 rise = 1
let tf_ps_gv3 = 1e12 * tau_f_gv3
let tr_ps_gv3 = 1e12 * tau_r_gv3
echo "gv3_tau_f_ps = $&tf_ps_gv3"
echo "gv3_tau_r_ps = $&tr_ps_gv3"
echo "gv3_i_max_rise_in = $&i_rise_gv3"
echo "gv3_i_max_fall_in = $&i_fall_gv3"
let i_gv4 = -i(vdut_gv4)
meas tran st_gv4 avg i_gv4 from = 0.5n to = 0.99n
meas tran rise_hi_gv4 max i_gv4 from = 1.01n to = 5.99n
meas tran rise_lo_gv4 min i_gv4 from = 1.01n to = 5.99n
meas tran fall_hi_gv4 max i_gv4 from = 6.01n to = 11n
meas tran fall_lo_gv4 min i_gv4 from = 6.01n to = 11n
let i_rise_gv4 = max(abs(rise_hi_gv4 - st_gv4), abs(rise_lo_gv4 - st_gv4)) / st_gv4
let i_fall_gv4 = max(abs(fall_hi_gv4 - st_gv4), abs(fall_lo_gv4 - st_gv4)) / st_gv4
let mid_gv4 = (vecmin(v(step_gv4)) + vecmax(v(step_gv4))) / 2
meas tran tau_f_gv4 trig v(step_gv4) val = $&mid_gv4 rise = 1 targ v(y_gv4) val = $vth_gv4 fall = 1
meas tran tau_r_gv4 trig v(step_gv4) val = $&mid_gv4 fall = 1 targ v(y_gv4) val = $vth_gv4 rise = 1
let tf_ps_gv4 = 1e12 * tau_f_gv4
let tr_ps_gv4 = 1e12 * tau_r_gv4
echo "gv4_tau_f_ps = $&tf_ps_gv4"
echo "gv4_tau_r_ps = $&tr_ps_gv4"
echo "gv4_i_max_rise_in = $&i_rise_gv4"
echo "gv4_i_max_fall_in = $&i_fall_gv4"
let i_gv5 = -i(vdut_gv5)
meas tran st_gv5 avg i_gv5 from = 0.5n to = 0.99n
meas tran rise_hi_gv5 max i_gv5 from = 1.01n to = 5.99n
meas tran rise_lo_gv5 min i_gv5 from = 1.01n to = 5.99n
meas tran fall_hi_gv5 max i_gv5 from = 6.01n to = 11n
meas tran fall_lo_gv5 min i_gv5 from = 6.01n to = 11n
let i_rise_gv5 = max(abs(rise_hi_gv5 - st_gv5), abs(rise_lo_gv5 - st_gv5)) / st_gv5
let i_fall_gv5 = max(abs(fall_hi_gv5 - st_gv5), abs(fall_lo_gv5 - st_gv5)) / st_gv5
let mid_gv5 = (vecmin(v(step_gv5)) + vecmax(v(step_gv5))) / 2
meas tran tau_f_gv5 trig v(step_gv5) val = $&mid_gv5 rise = 1 targ v(y_gv5) val = $vth_gv5 fall = 1
meas tran tau_r_gv5 trig v(step_gv5) val = $&mid_gv5 fall = 1 targ v(y_gv5) val = $vth_gv5 rise = 1
let tf_ps_gv5 = 1e12 * tau_f_gv5
let tr_ps_gv5 = 1e12 * tau_r_gv5
echo "gv5_tau_f_ps = $&tf_ps_gv5"
echo "gv5_tau_r_ps = $&tr_ps_gv5"
echo "gv5_i_max_rise_in = $&i_rise_gv5"
echo "gv5_i_max_fall_in = $&i_fall_gv5"
let i_gv6 = -i(vdut_gv6)
meas tran st_gv6 avg i_gv6 from = 0.5n to = 0.99n
meas tran rise_hi_gv6 max i_gv6 from = 1.01n to = 5.99n
meas tran rise_lo_gv6 min i_gv6 from = 1.01n to = 5.99n
meas tran fall_hi_gv6 max i_gv6 from = 6.01n to = 11n
meas tran fall_lo_gv6 min i_gv6 from = 6.01n to = 11n
let i_rise_gv6 = max(abs(rise_hi_gv6 - st_gv6), abs(rise_lo_gv6 - st_gv6)) / st_gv6
let i_fall_gv6 = max(abs(fall_hi_gv6 - st_gv6), abs(fall_lo_gv6 - st_gv6)) / st_gv6
let mid_gv6 = (vecmin(v(step_gv6)) + vecmax(v(step_gv6))) / 2
meas tran tau_f_gv6 trig v(step_gv6) val = $&mid_gv6 rise = 1 targ v(y_gv6) val = $vth_gv6 fall = 1
meas tran tau_r_gv6 trig v(step_gv6) val = $&mid_gv6 fall = 1 targ v(y_gv6) val = $vth_gv6 rise = 1
let tf_ps_gv6 = 1e12 * tau_f_gv6
let tr_ps_gv6 = 1e12 * tau_r_gv6
echo "gv6_tau_f_ps = $&tf_ps_gv6"
echo "gv6_tau_r_ps = $&tr_ps_gv6"
echo "gv6_i_max_rise_in = $&i_rise_gv6"
echo "gv6_i_max_fall_in = $&i_fall_gv6"
let i_gv2_cascode = -i(vdut_gv2_cascode)
meas tran st_gv2_cascode avg i_gv2_cascode from = 0.5n to = 0.99n
meas tran rise_hi_gv2_cascode max i_gv2_cascode from = 1.01n to = 5.99n
meas tran rise_lo_gv2_cascode min i_gv2_cascode from = 1.01n to = 5.99n
meas tran fall_hi_gv2_cascode max i_gv2_cascode from = 6.01n to = 11n
meas tran fall_lo_gv2_cascode min i_gv2_cascode from = 6.01n to = 11n
let i_rise_gv2_cascode = max(abs(rise_hi_gv2_cascode - st_gv2_cascode), abs(rise_lo_gv2_cascode - st_gv2_cascode)) / st_gv2_cascode
let i_fall_gv2_cascode = max(abs(fall_hi_gv2_cascode - st_gv2_cascode), abs(fall_lo_gv2_cascode - st_gv2_cascode)) / st_gv2_cascode
let mid_gv2_cascode = (vecmin(v(step_gv2_cascode)) + vecmax(v(step_gv2_cascode))) / 2
meas tran tau_f_gv2_cascode trig v(step_gv2_cascode) val = $&mid_gv2_cascode rise = 1 targ v(y_gv2_cascode) val = $vth_gv2_cascode fall = 1
meas tran tau_r_gv2_cascode trig v(step_gv2_cascode) val = $&mid_gv2_cascode fall = 1 targ v(y_gv2_cascode) val = $vth_gv2_cascode rise = 1
let tf_ps_gv2_cascode = 1e12 * tau_f_gv2_cascode
let tr_ps_gv2_cascode = 1e12 * tau_r_gv2_cascode
echo "gv2_cascode_tau_f_ps = $&tf_ps_gv2_cascode"
echo "gv2_cascode_tau_r_ps = $&tr_ps_gv2_cascode"
echo "gv2_cascode_i_max_rise_in = $&i_rise_gv2_cascode"
echo "gv2_cascode_i_max_fall_in = $&i_fall_gv2_cascode"
let i_gv3_cascode = -i(vdut_gv3_cascode)
meas tran st_gv3_cascode avg i_gv3_cascode from = 0.5n to = 0.99n
meas tran rise_hi_gv3_cascode max i_gv3_cascode from = 1.01n to = 5.99n
meas tran rise_lo_gv3_cascode min i_gv3_cascode from = 1.01n to = 5.99n
meas tran fall_hi_gv3_cascode max i_gv3_cascode from = 6.01n to = 11n
meas tran fall_lo_gv3_cascode min i_gv3_cascode from = 6.01n to = 11n
let i_rise_gv3_cascode = max(abs(rise_hi_gv3_cascode - st_gv3_cascode), abs(rise_lo_gv3_cascode - st_gv3_cascode)) / st_gv3_cascode
let i_fall_gv3_cascode = max(abs(fall_hi_gv3_cascode - st_gv3_cascode), abs(fall_lo_gv3_cascode - st_gv3_cascode)) / st_gv3_cascode
let mid_gv3_cascode = (vecmin(v(step_gv3_cascode)) + vecmax(v(step_gv3_cascode))) / 2
meas tran tau_f_gv3_cascode trig v(step_gv3_cascode) val = $&mid_gv3_cascode rise = 1 targ v(y_gv3_cascode) val = $vth_gv3_cascode fall = 1
meas tran tau_r_gv3_cascode trig v(step_gv3_cascode) val = $&mid_gv3_cascode fall = 1 targ v(y_gv3_cascode) val = $vth_gv3_cascode rise = 1
let tf_ps_gv3_cascode = 1e12 * tau_f_gv3_cascode
let tr_ps_gv3_cascode = 1e12 * tau_r_gv3_cascode
echo "gv3_cascode_tau_f_ps = $&tf_ps_gv3_cascode"
echo "gv3_cascode_tau_r_ps = $&tr_ps_gv3_cascode"
echo "gv3_cascode_i_max_rise_in = $&i_rise_gv3_cascode"
echo "gv3_cascode_i_max_fall_in = $&i_fall_gv3_cascode"
let i_gv4_cascode = -i(vdut_gv4_cascode)
meas tran st_gv4_cascode avg i_gv4_cascode from = 0.5n to = 0.99n
meas tran rise_hi_gv4_cascode max i_gv4_cascode from = 1.01n to = 5.99n
meas tran rise_lo_gv4_cascode min i_gv4_cascode from = 1.01n to = 5.99n
meas tran fall_hi_gv4_cascode max i_gv4_cascode from = 6.01n to = 11n
meas tran fall_lo_gv4_cascode min i_gv4_cascode from = 6.01n to = 11n
let i_rise_gv4_cascode = max(abs(rise_hi_gv4_cascode - st_gv4_cascode), abs(rise_lo_gv4_cascode - st_gv4_cascode)) / st_gv4_cascode
let i_fall_gv4_cascode = max(abs(fall_hi_gv4_cascode - st_gv4_cascode), abs(fall_lo_gv4_cascode - st_gv4_cascode)) / st_gv4_cascode
let mid_gv4_cascode = (vecmin(v(step_gv4_cascode)) + vecmax(v(step_gv4_cascode))) / 2
meas tran tau_f_gv4_cascode trig v(step_gv4_cascode) val = $&mid_gv4_cascode rise = 1 targ v(y_gv4_cascode) val = $vth_gv4_cascode fall = 1
meas tran tau_r_gv4_cascode trig v(step_gv4_cascode) val = $&mid_gv4_cascode fall = 1 targ v(y_gv4_cascode) val = $vth_gv4_cascode rise = 1
let tf_ps_gv4_cascode = 1e12 * tau_f_gv4_cascode
let tr_ps_gv4_cascode = 1e12 * tau_r_gv4_cascode
echo "gv4_cascode_tau_f_ps = $&tf_ps_gv4_cascode"
echo "gv4_cascode_tau_r_ps = $&tr_ps_gv4_cascode"
echo "gv4_cascode_i_max_rise_in = $&i_rise_gv4_cascode"
echo "gv4_cascode_i_max_fall_in = $&i_fall_gv4_cascode"
let i_gv5_cascode = -i(vdut_gv5_cascode)
meas tran st_gv5_cascode avg i_gv5_cascode from = 0.5n to = 0.99n
meas tran rise_hi_gv5_cascode max i_gv5_cascode from = 1.01n to = 5.99n
meas tran rise_lo_gv5_cascode min i_gv5_cascode from = 1.01n to = 5.99n
meas tran fall_hi_gv5_cascode max i_gv5_cascode from = 6.01n to = 11n
meas tran fall_lo_gv5_cascode min i_gv5_cascode from = 6.01n to = 11n
let i_rise_gv5_cascode = max(abs(rise_hi_gv5_cascode - st_gv5_cascode), abs(rise_lo_gv5_cascode - st_gv5_cascode)) / st_gv5_cascode
let i_fall_gv5_cascode = max(abs(fall_hi_gv5_cascode - st_gv5_cascode), abs(fall_lo_gv5_cascode - st_gv5_cascode)) / st_gv5_cascode
let mid_gv5_cascode = (vecmin(v(step_gv5_cascode)) + vecmax(v(step_gv5_cascode))) / 2
meas tran tau_f_gv5_cascode trig v(step_gv5_cascode) val = $&mid_gv5_cascode rise = 1 targ v(y_gv5_cascode) val = $vth_gv5_cascode fall = 1
meas tran tau_r_gv5_cascode trig v(step_gv5_cascode) val = $&mid_gv5_cascode fall = 1 targ v(y_gv5_cascode) val = $vth_gv5_cascode rise = 1
let tf_ps_gv5_cascode = 1e12 * tau_f_gv5_cascode
let tr_ps_gv5_cascode = 1e12 * tau_r_gv5_cascode
echo "gv5_cascode_tau_f_ps = $&tf_ps_gv5_cascode"
echo "gv5_cascode_tau_r_ps = $&tr_ps_gv5_cascode"
echo "gv5_cascode_i_max_rise_in = $&i_rise_gv5_cascode"
echo "gv5_cascode_i_max_fall_in = $&i_fall_gv5_cascode"
let i_gv6_cascode = -i(vdut_gv6_cascode)
meas tran st_gv6_cascode avg i_gv6_cascode from = 0.5n to = 0.99n
meas tran rise_hi_gv6_cascode max i_gv6_cascode from = 1.01n to = 5.99n
meas tran rise_lo_gv6_cascode min i_gv6_cascode from = 1.01n to = 5.99n
meas tran fall_hi_gv6_cascode max i_gv6_cascode from = 6.01n to = 11n
meas tran fall_lo_gv6_cascode min i_gv6_cascode from = 6.01n to = 11n
let i_rise_gv6_cascode = max(abs(rise_hi_gv6_cascode - st_gv6_cascode), abs(rise_lo_gv6_cascode - st_gv6_cascode)) / st_gv6_cascode
let i_fall_gv6_cascode = max(abs(fall_hi_gv6_cascode - st_gv6_cascode), abs(fall_lo_gv6_cascode - st_gv6_cascode)) / st_gv6_cascode
let mid_gv6_cascode = (vecmin(v(step_gv6_cascode)) + vecmax(v(step_gv6_cascode))) / 2
meas tran tau_f_gv6_cascode trig v(step_gv6_cascode) val = $&mid_gv6_cascode rise = 1 targ v(y_gv6_cascode) val = $vth_gv6_cascode fall = 1
meas tran tau_r_gv6_cascode trig v(step_gv6_cascode) val = $&mid_gv6_cascode fall = 1 targ v(y_gv6_cascode) val = $vth_gv6_cascode rise = 1
let tf_ps_gv6_cascode = 1e12 * tau_f_gv6_cascode
let tr_ps_gv6_cascode = 1e12 * tau_r_gv6_cascode
echo "gv6_cascode_tau_f_ps = $&tf_ps_gv6_cascode"
echo "gv6_cascode_tau_r_ps = $&tr_ps_gv6_cascode"
echo "gv6_cascode_i_max_rise_in = $&i_rise_gv6_cascode"
echo "gv6_cascode_i_max_fall_in = $&i_fall_gv6_cascode"

* The kit inverter's output follows the step, through its driver
let i_kit = -i(vdut_kit)
meas tran st_kit avg i_kit from = 0.5n to = 0.99n
meas tran kit_hi_rise max i_kit from = 1.0n to = 5.99n
meas tran kit_hi_fall max i_kit from = 6.0n to = 11n
let kit_rise = (kit_hi_rise - st_kit) / st_x1
let kit_fall = (kit_hi_fall - st_kit) / st_x1
echo "kit_i_max_rise_out = $&kit_rise"
echo "kit_i_max_fall_out = $&kit_fall"
.endc

.end
