start: VDD ramp with VBP held at VSS or VDD, time for VBP and VBC to settle
* ------------------------------------------------------------------------------
* start.sp    start-up from a VDD ramp
* ------------------------------------------------------------------------------

.include corner.inc
.include slice.inc
.include bias.inc

.param ramp      = 10n
.param hold_low  = 1
.param hold_high = 0

* ------------------------------------------------------------------------------
* Ramped supply, bias and one slice
* ------------------------------------------------------------------------------
vdd    vdd 0 pwl(0 0 {ramp} {vsupply})
xbias  vdd 0 vbp vbc csl_bias_ref
xslice 0 y vdd 0 vbp vbc csl_inv_x1

* ------------------------------------------------------------------------------
* VBP held until the ramp ends
* ------------------------------------------------------------------------------
vlow  low  0 pwl(0 {hold_low}  {ramp} {hold_low}  {ramp + 1p} 0)
vhigh high 0 pwl(0 {hold_high} {ramp} {hold_high} {ramp + 1p} 0)
slow  vbp 0   low  0 hold
shigh vbp vdd high 0 hold
.model hold sw vt=0.5 ron=10 roff=1e12

.control
set num_threads = 1
set numdgt = 6

* Settling is counted from the end of the ramp to the last sample more than
* 7 mV from the value at the end of the run, so a loop that never leaves
* its held state reads as settled at once. The replica error at the end
* tells a live loop from a dead one.
foreach ramp 10n 10u
  foreach high 0 1
    alterparam ramp = $ramp
    alterparam hold_high = $high
    if $high = 0
      alterparam hold_low = 1
      set hold = vss
    else
      alterparam hold_low = 0
      set hold = vdd
    end
    reset
    let stop = $ramp + 5u
    tran 1n $&stop 0 1n uic

    let last = length(time) - 1
    let vbp_end = v(vbp)[last]
    let vbc_end = v(vbc)[last]
    let vbp_out = abs(v(vbp) - vbp_end) gt 7m
    let vbc_out = abs(v(vbc) - vbc_end) gt 7m
    let settle_vbp_ns = 1e9 * (vecmax(time * vbp_out) - $ramp)
    let settle_vbc_ns = 1e9 * (vecmax(time * vbc_out) - $ramp)
    let end_error_mv  = 1000 * (v(xbias.ro)[last] - v(xbias.vref)[last])
    let end_vbp_v     = vbp_end
    let end_vbc_v     = vbc_end

    echo "figure settle_vbp_ns_{$ramp}_{$hold} $&settle_vbp_ns"
    echo "figure settle_vbc_ns_{$ramp}_{$hold} $&settle_vbc_ns"
    echo "figure end_error_mv_{$ramp}_{$hold} $&end_error_mv"
    echo "figure end_vbp_v_{$ramp}_{$hold} $&end_vbp_v"
    echo "figure end_vbc_v_{$ramp}_{$hold} $&end_vbc_v"
    destroy all
  end
end
.endc

.end
