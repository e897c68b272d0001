ceq: capacitance on the x1 output, split between the stage's supply and ground
* ------------------------------------------------------------------------------
* ceq.sp    x1 output capacitance to the supply side and to ground
* ------------------------------------------------------------------------------

.include corner.inc
.include cells.spice

.param level = 0.08
.param out   = 0.5
.param high  = {0.72 * vsupply}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* As in benches/spike.sp, the stages under test follow a bias slice that no
* load touches, and the loads sit on a second one.
vdd   vdd 0 {vsupply}
xbias vdd 0 vbp vbc csl_bias_ref
xline vdd 0 vbp_line vbc_line csl_bias_ref
vin   a 0 {level}

* ------------------------------------------------------------------------------
* Free stage for V_OH and V_OL
* ------------------------------------------------------------------------------
xfree a yfree vdd 0 vbp vbc csl_inv_x1

* ------------------------------------------------------------------------------
* Output forced, rated load
* ------------------------------------------------------------------------------
vdut_rated d_rated 0 {vsupply}
ep_rated   d_rated p_rated vdd vbp 1
ec_rated   d_rated c_rated vdd vbc 1
xdut_rated a y_rated d_rated 0 p_rated c_rated csl_inv_x1
vy_rated   y_rated 0 dc {out} ac 1
xl1_rated  y_rated z1_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl2_rated  y_rated z2_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl3_rated  y_rated z3_rated vdd 0 vbp_line vbc_line csl_inv_x1
xl4_rated  y_rated z4_rated vdd 0 vbp_line vbc_line csl_inv_x1
cw_rated   y_rated 0 2f

* ------------------------------------------------------------------------------
* Output forced, fan-out one
* ------------------------------------------------------------------------------
vdut_fo1 d_fo1 0 {vsupply}
ep_fo1   d_fo1 p_fo1 vdd vbp 1
ec_fo1   d_fo1 c_fo1 vdd vbc 1
xdut_fo1 a y_fo1 d_fo1 0 p_fo1 c_fo1 csl_inv_x1
vy_fo1   y_fo1 0 dc {out} ac 1
xl1_fo1  y_fo1 z1_fo1 vdd 0 vbp_line vbc_line csl_inv_x1

.control
set num_threads = 1
set numdgt = 7
option noinit

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
alterparam level = 0.08
reset
op
set supply = $&v(vdd)
set voh = $&v(yfree)
let high = 0.72 * $supply
set high = $&high
alterparam level = $high
reset
op
set vol = $&v(yfree)
echo "level vdd $supply"
echo "level voh $voh"
echo "level vol $vol"
destroy all

* ------------------------------------------------------------------------------
* Capacitance across the swing, input at its level after each edge
* ------------------------------------------------------------------------------
* The current into Y splits between the stage's own supply, which takes
* C_CS and every coupling to VDD, VBP and VBC, and the rest, which is C_EQ.
foreach input $high 0.08
  if $input > 0.5
    set edge = fall
  else
    set edge = rise
  end
  alterparam level = $input
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let vout = $vol + $k * ($voh - $vol) / 20
    set vout = $&vout
    alterparam out = $vout
    reset
    ac lin 1 10meg 10meg
    let omega = 2 * pi * 10e6
    let total_rated  = imag(-i(vy_rated)) / omega
    let supply_rated = imag(i(vdut_rated)) / omega
    let total_fo1    = imag(-i(vy_fo1)) / omega
    let supply_fo1   = imag(i(vdut_fo1)) / omega
    echo "cap $edge rated $vout $&total_rated $&supply_rated"
    echo "cap $edge fo1 $vout $&total_fo1 $&supply_fo1"
    destroy all
  end
end
.endc

.end
