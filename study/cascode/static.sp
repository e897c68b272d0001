static: x1 supply current with the output high and low, stack voltages
* ------------------------------------------------------------------------------
* static.sp    x1 static current and stack voltages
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
* Inputs at CSL levels
* ------------------------------------------------------------------------------
vlow   slow  0 {vlow}
vhigh  shigh 0 {vhigh}

* Two x1 stages from a low source leave A low and the output high.
xshapehigh slow   n1high vdd 0 vbp vbc csl_inv_x1
xdrivehigh n1high ahigh  vdd 0 vbp vbc csl_inv_x1
xshapelow  shigh  n1low  vdd 0 vbp vbc csl_inv_x1
xdrivelow  n1low  alow   vdd 0 vbp vbc csl_inv_x1

* ------------------------------------------------------------------------------
* Slices on their own supplies
* ------------------------------------------------------------------------------
vouthigh dhigh 0 {vsupply}
voutlow  dlow  0 {vsupply}

xhigh ahigh yhigh dhigh 0 vbp vbc csl_inv_x1
xlow  alow  ylow  dlow  0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6

op

let i_high     = -i(vouthigh)
let i_low      = -i(voutlow)
let i_high_ua  = 1e6 * i_high
let i_low_ua   = 1e6 * i_low
let spread_pct = 100 * (i_low - i_high) / i_high

let vbp_v    = v(vbp)
let vbc_v    = v(vbc)
let voh_v    = v(yhigh)
let vol_v    = v(ylow)
let x_high_v = v(xhigh.x)
let x_low_v  = v(xlow.x)
let vsd_mp_v = v(dhigh) - v(xhigh.x)
let vsd_mc_v = v(xhigh.x) - v(yhigh)

echo "figure i_high_ua $&i_high_ua"
echo "figure i_low_ua $&i_low_ua"
echo "figure spread_pct $&spread_pct"
echo "figure vbp_v $&vbp_v"
echo "figure vbc_v $&vbc_v"
echo "figure voh_v $&voh_v"
echo "figure vol_v $&vol_v"
echo "figure x_high_v $&x_high_v"
echo "figure x_low_v $&x_low_v"
echo "figure vsd_mp_v $&vsd_mp_v"
echo "figure vsd_mc_v $&vsd_mc_v"
.endc

.end
