levels: static levels, noise margins and headroom of an x1 stage
* ------------------------------------------------------------------------------
* levels.sp    levels, margins and headroom of an x1 stage
* ------------------------------------------------------------------------------

.param level = 0

* ------------------------------------------------------------------------------
* Supply and bias slice
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref

* ------------------------------------------------------------------------------
* Chain: source, two drivers, stage under test, its load
* ------------------------------------------------------------------------------
* Two stages ahead of the stage under test give it the levels that a stage
* drives, not those of an ideal source.
vin   in 0 {level}
xd1   in  d1  vdd 0 vbp vbc csl_inv_x1
xd2   d1  d2  vdd 0 vbp vbc csl_inv_x1
vdut  vdd ddut 0
xdut  d2  y   ddut 0 vbp vbc csl_inv_x1
xl1   y   l1  vdd 0 vbp vbc csl_inv_x1
xl2   y   l2  vdd 0 vbp vbc csl_inv_x1
xl3   y   l3  vdd 0 vbp vbc csl_inv_x1
xl4   y   l4  vdd 0 vbp vbc csl_inv_x1

* ------------------------------------------------------------------------------
* Transfer curve: input swept, same load
* ------------------------------------------------------------------------------
vsweep a   0 0
xsweep a   ys  vdd 0 vbp vbc csl_inv_x1
xs1    ys  s1  vdd 0 vbp vbc csl_inv_x1
xs2    ys  s2  vdd 0 vbp vbc csl_inv_x1
xs3    ys  s3  vdd 0 vbp vbc csl_inv_x1
xs4    ys  s4  vdd 0 vbp vbc csl_inv_x1

* ------------------------------------------------------------------------------
* Headroom: output forced upward, input at a driven V_OL
* ------------------------------------------------------------------------------
* The source reaches the output through rforce: open while the stage's own
* V_OH is read, shorted for the sweep, so that under mismatch the knee and
* V_OH are the same stage's.
.param rforce = 1e12
vhead  vdd  dhead 0
vforce yf   0     0
rforce yh   yf    {rforce}
xhead  d2   yh    dhead 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6
option noinit

* ------------------------------------------------------------------------------
* Output levels, input low then high
* ------------------------------------------------------------------------------
alterparam level = 0
reset
op
set supply = $&v(vdd)
set voh = $&v(y)
set voh_head = $&v(yh)
let high = 0.72 * $supply
alterparam level = $&high
reset
op
set vol = $&v(y)
alterparam level = 0
reset

let swing = $voh - $vol
let vdd_minus_voh = $supply - $voh
echo "voh = $voh"
echo "vol = $vol"
echo "swing = $&swing"
echo "vdd_minus_voh = $&vdd_minus_voh"

* ------------------------------------------------------------------------------
* Unity-gain points and threshold
* ------------------------------------------------------------------------------
dc vsweep 0 $supply 1m
let gain = deriv(v(ys))
let above = v(ys) - v(a)
let gain_peak = vecmin(gain)
let steepest = vecmax((gain le gain_peak) * v(a))
meas dc vth find v(a) when above = 0 fall = 1
echo "gain_peak = $&gain_peak"

* A stage whose gain never reaches -1 has its two unity-gain points merged,
* and both are taken at the steepest point, the limit of the definition.
if gain_peak < -1
  meas dc vil find v(a) when gain = -1 fall = 1
  meas dc vih find v(a) when gain = -1 rise = 1
else
  let vil = steepest
  let vih = steepest
end
let nm_h = $voh - vih
let nm_l = vil - $vol
echo "vil = $&vil"
echo "vih = $&vih"
echo "vth = $&vth"
echo "nm_h = $&nm_h"
echo "nm_l = $&nm_l"

* ------------------------------------------------------------------------------
* Headroom
* ------------------------------------------------------------------------------
* The sweep runs 0.1 V past VDD, where the stack current has reversed, so
* that the knee exists even for an output that already sits at VDD. It
* starts at the V_OH that the same stage gave with its output free.
alterparam rforce = 1m
reset
let above_supply = $supply + 0.1
dc vforce $voh_head $&above_supply 0.5m
let stack = i(vhead)
let knee_current = 0.95 * stack[0]
meas dc knee find v(yh) when stack = $&knee_current fall = 1
let headroom = knee - $voh_head
echo "voh_head = $voh_head"
let stack_ua = 1e6 * stack[0]
echo "stack_ua = $&stack_ua"
echo "headroom = $&headroom"
.endc

.end
