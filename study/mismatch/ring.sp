ring: five x1 stages in a ring on the rated load, a second figure for the delay
* ------------------------------------------------------------------------------
* ring.sp    ring oscillator of x1 stages, rated load
* ------------------------------------------------------------------------------
* trial.py puts the corner's header and cells.spice in front of this deck.
* Each stage drives the next, three more x1 inputs and 2 fF, as in delay.sp,
* so that half the period over five stages is the mean of the rise and fall
* delays that delay.sp measures at V_TH.

vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref

x1 r5 r1 vdd 0 vbp vbc csl_inv_x1
x2 r1 r2 vdd 0 vbp vbc csl_inv_x1
x3 r2 r3 vdd 0 vbp vbc csl_inv_x1
x4 r3 r4 vdd 0 vbp vbc csl_inv_x1
x5 r4 r5 vdd 0 vbp vbc csl_inv_x1

x1a r1 a1 vdd 0 vbp vbc csl_inv_x1
x1b r1 b1 vdd 0 vbp vbc csl_inv_x1
x1c r1 c1 vdd 0 vbp vbc csl_inv_x1
x2a r2 a2 vdd 0 vbp vbc csl_inv_x1
x2b r2 b2 vdd 0 vbp vbc csl_inv_x1
x2c r2 c2 vdd 0 vbp vbc csl_inv_x1
x3a r3 a3 vdd 0 vbp vbc csl_inv_x1
x3b r3 b3 vdd 0 vbp vbc csl_inv_x1
x3c r3 c3 vdd 0 vbp vbc csl_inv_x1
x4a r4 a4 vdd 0 vbp vbc csl_inv_x1
x4b r4 b4 vdd 0 vbp vbc csl_inv_x1
x4c r4 c4 vdd 0 vbp vbc csl_inv_x1
x5a r5 a5 vdd 0 vbp vbc csl_inv_x1
x5b r5 b5 vdd 0 vbp vbc csl_inv_x1
x5c r5 c5 vdd 0 vbp vbc csl_inv_x1
c1 r1 0 2f
c2 r2 0 2f
c3 r3 0 2f
c4 r4 0 2f
c5 r5 0 2f

* a start kick on r1, released after 1 ns
.ic v(r1) = 0.08

.control
set num_threads = 1
set numdgt = 6
tran 5p 160n
let mid = (vecmax(v(r3)) + vecmin(v(r3))) / 2
meas tran t1 when v(r3) = $&mid rise = 3
meas tran t2 when v(r3) = $&mid rise = 5
let period_ps = 1e12 * (t2 - t1) / 2
let stage_ps = period_ps / 10
echo "ring_period_ps = $&period_ps"
echo "ring_stage_ps = $&stage_ps"
.endc

.end
