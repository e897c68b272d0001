charge: x1 charge per output edge on VBP and VBC, and the line capacitance of one slice
* ------------------------------------------------------------------------------
* charge.sp    x1 charge per edge on VBP and VBC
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
* Switching slice at rated load
* ------------------------------------------------------------------------------
xshape s  n1 vdd 0 vbp vbc csl_inv_x1
xdrive n1 a  vdd 0 vbp vbc csl_inv_x1

vqbp  vbp pdut 0
vqbc  vbc cdut 0
xdut  a y vdd 0 pdut cdut csl_inv_x1

xload1 y z1 vdd 0 vbp vbc csl_inv_x1
xload2 y z2 vdd 0 vbp vbc csl_inv_x1
xload3 y z3 vdd 0 vbp vbc csl_inv_x1
xload4 y z4 vdd 0 vbp vbc csl_inv_x1
cwire  y 0 2f

* ------------------------------------------------------------------------------
* Static slices for the line capacitance
* ------------------------------------------------------------------------------
* Both lines are ideal at the operating point, so the two AC sources do not
* reach each other's slice and can run in one analysis.
vcbp  vbp pcap dc 0 ac 1
vcbc  vbc ccap dc 0 ac 1
xcapp 0 ycapp vdd 0 pcap vbc  csl_inv_x1
xcapc 0 ycapc vdd 0 vbp  ccap csl_inv_x1

.control
set num_threads = 1
set numdgt = 6

ac lin 1 1meg 1meg
let cbp = -imag(i(vcbp)) / (2 * pi * 1e6)
let cbc = -imag(i(vcbc)) / (2 * pi * 1e6)
let cap_vbp_ff = 1e15 * real(cbp)
let cap_vbc_ff = 1e15 * real(cbc)
echo "figure cap_vbp_ff $&cap_vbp_ff"
echo "figure cap_vbc_ff $&cap_vbc_ff"

tran 1p 25n 0 1p

* The charge is that which the slice sends into the line, so a positive charge
* would raise the line. The static gate current is taken off, at its value
* before the edge up to the output midpoint and at its value after it beyond.
meas tran yhigh find v(y) at=0.9n
meas tran ylow  find v(y) at=12.9n
let middle = (yhigh + ylow) / 2
meas tran tfall when v(y)=$&middle fall=1
meas tran trise when v(y)=$&middle rise=1

foreach line bp bc
  let current = -i(vq{$line})
  meas tran ihigh  avg   current from=0.5n  to=0.9n
  meas tran ilow   avg   current from=12.5n to=12.9n
  meas tran iend   avg   current from=24.5n to=24.9n
  meas tran qfall  integ current from=0.9n  to=12.9n
  meas tran qrise  integ current from=12.9n to=24.9n
  let charge_fall_fc = 1e15 * (qfall - ihigh * (tfall - 0.9n) - ilow * (12.9n - tfall))
  let charge_rise_fc = 1e15 * (qrise - ilow * (trise - 12.9n) - iend * (24.9n - trise))
  let step_fall_mv   = 1000 * charge_fall_fc / ac1.cap_v{$line}_ff
  let step_rise_mv   = 1000 * charge_rise_fc / ac1.cap_v{$line}_ff
  let gate_high_pa   = 1e12 * ihigh
  let gate_low_pa    = 1e12 * ilow
  echo "figure charge_v{$line}_fall_fc $&charge_fall_fc"
  echo "figure charge_v{$line}_rise_fc $&charge_rise_fc"
  echo "figure step_v{$line}_fall_mv $&step_fall_mv"
  echo "figure step_v{$line}_rise_mv $&step_rise_mv"
  echo "figure gate_v{$line}_high_pa $&gate_high_pa"
  echo "figure gate_v{$line}_low_pa $&gate_low_pa"
end

let vbp_current = -i(vqbp)
let vbc_current = -i(vqbc)
wrdata charge_wave.txt vbp_current vbc_current v(y) v(xdut.x)
.endc

.end
