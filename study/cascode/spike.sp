spike: x1 supply current spike at rated load and fan-out one
* ------------------------------------------------------------------------------
* spike.sp    x1 supply current spike on both edges
* ------------------------------------------------------------------------------

.include corner.inc
.include slice.inc
.include bias.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vsupply}
xbias vbp vbc vdd 0 csl_bias_ideal

* ------------------------------------------------------------------------------
* Source at CSL levels
* ------------------------------------------------------------------------------
* The stage under test falls at about 1 ns and rises at about 13 ns. Each
* phase lasts 12 ns because the rising output at ss and 125 C still carries
* a tail of VBP current 8 ns after the edge.
vs s 0 pwl(0 {vlow} 1n {vlow} 1.1n {vhigh} 13n {vhigh} 13.1n {vlow})

* ------------------------------------------------------------------------------
* Rated load
* ------------------------------------------------------------------------------
* The stage under test has its own supply, and its VBP and VBC follow that
* supply through ideal sources. The gate-drain currents of M_P and M_C then
* return through the supply as they would through the line decoupling, and
* i(vrated) is the whole supply current of the stage.
xshaperated s       n1rated vdd 0 vbp vbc csl_inv_x1
xdriverated n1rated arated  vdd 0 vbp vbc csl_inv_x1

vrated  drated 0      {vsupply}
eprated drated prated vdd vbp 1
ecrated drated crated vdd vbc 1
xrated  arated yrated drated 0 prated crated csl_inv_x1

xload1 yrated z1 vdd 0 vbp vbc csl_inv_x1
xload2 yrated z2 vdd 0 vbp vbc csl_inv_x1
xload3 yrated z3 vdd 0 vbp vbc csl_inv_x1
xload4 yrated z4 vdd 0 vbp vbc csl_inv_x1
cwire  yrated 0 2f

* ------------------------------------------------------------------------------
* Fan-out one
* ------------------------------------------------------------------------------
xshapesingle s        n1single vdd 0 vbp vbc csl_inv_x1
xdrivesingle n1single asingle  vdd 0 vbp vbc csl_inv_x1

vsingle  dsingle 0       {vsupply}
epsingle dsingle psingle vdd vbp 1
ecsingle dsingle csingle vdd vbc 1
xsingle  asingle ysingle dsingle 0 psingle csingle csl_inv_x1

xload5 ysingle z5 vdd 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6

tran 1p 25n 0 1p

foreach load rated single
  let current = -i(v{$load})
  meas tran high0 avg current from=0.5n  to=0.9n
  meas tran low   avg current from=12.5n to=12.9n
  meas tran high1 avg current from=24.5n to=24.9n
  meas tran fmax  max current from=0.9n  to=13n
  meas tran fmin  min current from=0.9n  to=13n
  meas tran rmax  max current from=12.9n to=25n
  meas tran rmin  min current from=12.9n to=25n

  meas tran yhigh find v(y{$load}) at=0.9n
  meas tran ylow  find v(y{$load}) at=12.9n
  let upper = ylow + 0.9 * (yhigh - ylow)
  let lower = ylow + 0.1 * (yhigh - ylow)
  meas tran tfall trig v(y{$load}) val=$&upper fall=1 targ v(y{$load}) val=$&lower fall=1
  meas tran trise trig v(y{$load}) val=$&lower rise=1 targ v(y{$load}) val=$&upper rise=1

* Each spike is the larger excursion either way from the current before the edge.
  let fall_up   = (fmax - high0) / high0
  let fall_down = (high0 - fmin) / high0
  let rise_up   = (rmax - low) / high0
  let rise_down = (low - rmin) / high0
  let fall_spike = fall_up
  if fall_down > fall_up
    let fall_spike = fall_down
  end
  let rise_spike = rise_up
  if rise_up < rise_down
    let rise_spike = rise_down
  end

  let i_high_ua = 1e6 * high0
  let i_low_ua  = 1e6 * low
  let i_end_ua  = 1e6 * high1
  let tfall_ns  = 1e9 * tfall
  let trise_ns  = 1e9 * trise
  echo "figure spike_i_high_ua_{$load} $&i_high_ua"
  echo "figure spike_i_low_ua_{$load} $&i_low_ua"
  echo "figure spike_i_end_ua_{$load} $&i_end_ua"
  echo "figure spike_fall_{$load} $&fall_spike"
  echo "figure spike_fall_up_{$load} $&fall_up"
  echo "figure spike_fall_down_{$load} $&fall_down"
  echo "figure spike_rise_{$load} $&rise_spike"
  echo "figure spike_rise_up_{$load} $&rise_up"
  echo "figure spike_rise_down_{$load} $&rise_down"
  echo "figure fall_time_ns_{$load} $&tfall_ns"
  echo "figure rise_time_ns_{$load} $&trise_ns"
end

let rated_current  = -i(vrated)
let single_current = -i(vsingle)
wrdata spike_wave.txt rated_current single_current v(yrated) v(ysingle) v(arated) v(asingle)
.endc

.end
