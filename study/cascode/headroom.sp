headroom: x1 output rise above V_OH before the stack current falls by 5 %
* ------------------------------------------------------------------------------
* headroom.sp    x1 output headroom at the 5 % knee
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
* Free and forced slices
* ------------------------------------------------------------------------------
* A is held at VSS as in the replica, so the free output sits at V_OH.
vfree  dfree  0 {vsupply}
xfree  0 yfree  dfree  0 vbp vbc csl_inv_x1

vstack dstack 0 {vsupply}
vforce yforce 0 0
xforce 0 yforce dstack 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6

op
let voh = v(yfree)
let i_free = -i(vfree)
let top = v(vdd)

dc vforce $&voh $&top 0.2m
let istack = -i(vstack)
let i_start = istack[0]
let target  = 0.95 * i_start
meas dc vknee when istack=$&target fall=1

let headroom_mv = 1000 * (vknee - op1.voh)
let knee_v      = vknee
let voh_v       = op1.voh
let i_start_ua  = 1e6 * i_start
let i_free_ua   = 1e6 * op1.i_free
echo "figure headroom_voh_v $&voh_v"
echo "figure headroom_i_free_ua $&i_free_ua"
echo "figure headroom_i_start_ua $&i_start_ua"
echo "figure knee_v $&knee_v"
echo "figure headroom_mv $&headroom_mv"

wrdata headroom_curve.txt istack
.endc

.end
