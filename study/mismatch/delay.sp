delay: x1 stage delay at V_TH on the rated load, for the candidate trial
* ------------------------------------------------------------------------------
* delay.sp    x1 delay at V_TH, rated load
* ------------------------------------------------------------------------------
* trial.py puts the corner's header and cells.spice in front of this deck.
* The stage under test, x3, sits in a chain of x1 stages and drives the
* next stage, three more x1 inputs and 2 fF, the rated load of the spike
* rows. Its delay is taken from its input crossing V_TH to its output
* crossing V_TH, where V_TH is the point of the transfer curve where the
* output equals the input, on a stage with the same load.

.param low  = 0.08
.param high = {0.72 * vdd}

vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
vin in 0 pulse({low} {high} 1n 20p 20p 4n 10n)
x1  in n1 vdd 0 vbp vbc csl_inv_x1
x2  n1 n2 vdd 0 vbp vbc csl_inv_x1
x3  n2 n3 vdd 0 vbp vbc csl_inv_x1
x4  n3 n4 vdd 0 vbp vbc csl_inv_x1
x3a n3 m1 vdd 0 vbp vbc csl_inv_x1
x3b n3 m2 vdd 0 vbp vbc csl_inv_x1
x3c n3 m3 vdd 0 vbp vbc csl_inv_x1
c3  n3 0 2f
x2a n2 k1 vdd 0 vbp vbc csl_inv_x1
x2b n2 k2 vdd 0 vbp vbc csl_inv_x1
x2c n2 k3 vdd 0 vbp vbc csl_inv_x1
c2  n2 0 2f

* ------------------------------------------------------------------------------
* Transfer curve for V_TH, same load
* ------------------------------------------------------------------------------
vsweep a 0 0
xs  a  ys vdd 0 vbp vbc csl_inv_x1
xs1 ys s1 vdd 0 vbp vbc csl_inv_x1
xs2 ys s2 vdd 0 vbp vbc csl_inv_x1
xs3 ys s3 vdd 0 vbp vbc csl_inv_x1
xs4 ys s4 vdd 0 vbp vbc csl_inv_x1
cs  ys 0 2f

.control
set num_threads = 1
set numdgt = 6
option noinit
op
let supply = v(vdd)
dc vsweep 0 $&supply 1m
let above = v(ys) - v(a)
meas dc vth find v(a) when above = 0 fall = 1
set vth = $&vth
echo "vth = $vth"
destroy all
tran 1p 10n
meas tran delay_fall trig v(n2) val=$vth rise=1 targ v(n3) val=$vth fall=1
meas tran delay_rise trig v(n2) val=$vth fall=1 targ v(n3) val=$vth rise=1
let fall_ps = 1e12 * delay_fall
let rise_ps = 1e12 * delay_rise
echo "delay_fall_ps = $&fall_ps"
echo "delay_rise_ps = $&rise_ps"
.endc

.end
