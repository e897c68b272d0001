over: VBP step of 0.14 pC in 100 ps, overshoot past the final value
* ------------------------------------------------------------------------------
* over.sp    VBP charge step on one and on 400 slices
* ------------------------------------------------------------------------------

.include corner.inc
.include slice.inc
.include bias.inc

.param copies = 0
.param charge = 0.14p
.param sign   = 1

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vsupply}
xbias vdd 0 vbp vbc csl_bias_ref

* ------------------------------------------------------------------------------
* Line of slices
* ------------------------------------------------------------------------------
* The F sources draw from each line the copies of the one slice's VBP and VBC
* currents, so the line carries 1 + copies slices.
vlinep vbp pline 0
vlinec vbc cline 0
xline  0 yline vdd 0 pline cline csl_inv_x1
flinep vbp 0 vlinep {copies}
flinec vbc 0 vlinec {copies}

* ------------------------------------------------------------------------------
* Charge into VBP
* ------------------------------------------------------------------------------
* The 99 ps top and the two 1 ps edges hold the current for 100 ps in all.
istep 0 vbp pulse(0 {sign * charge / 100p} 1u 1p 1p 99p 1)

.control
set num_threads = 1
set numdgt = 6

foreach slices 1 400
  foreach sign 1 -1
    let copies = $slices - 1
    alterparam copies = $&copies
    alterparam sign = $sign
    if $sign > 0
      set side = up
    else
      set side = down
    end
    reset
    tran 1n 6u

    meas tran vbp_start find v(vbp) at=0.99u
    meas tran vbp_final find v(vbp) at=6u
    meas tran vbp_high  max  v(vbp) from=1u to=6u
    meas tran vbp_low   min  v(vbp) from=1u to=6u
    if $sign > 0
      let step      = vbp_high - vbp_start
      let overshoot = vbp_final - vbp_low
    else
      let step      = vbp_start - vbp_low
      let overshoot = vbp_high - vbp_final
    end
    let step_mv       = 1000 * step
    let overshoot_pct = 100 * overshoot / step
    let drift_uv      = 1e6 * (vbp_final - vbp_start)

    echo "figure step_mv_{$slices}_{$side} $&step_mv"
    echo "figure overshoot_pct_{$slices}_{$side} $&overshoot_pct"
    echo "figure drift_uv_{$slices}_{$side} $&drift_uv"
    destroy all
  end
end
.endc

.end
