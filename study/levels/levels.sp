levels: V_OH, V_TH, 5 % knee and saturation of an x1 stage on the schematic
* ------------------------------------------------------------------------------
* levels.sp    schematic levels, threshold and headroom figures
* ------------------------------------------------------------------------------

.include corner.inc
.include schematic.inc

* ------------------------------------------------------------------------------
* Supply and bias slice
* ------------------------------------------------------------------------------
vdd   vdd 0 {vsupply}
xbias vdd 0 vbp vbc csl_bias_ref

* ------------------------------------------------------------------------------
* Chain: source, two drivers, stage under test, its load
* ------------------------------------------------------------------------------
vin   in 0 0
xd1   in  d1  vdd 0 vbp vbc csl_inv_x1
xd2   d1  d2  vdd 0 vbp vbc csl_inv_x1
xdut  d2  y   vdd 0 vbp vbc csl_inv_x1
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
vhead  vdd  dhead 0
vforce yh   0     0
xhead  d2   yh    dhead 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6
option noinit

save all @n.xhead.xmp.nsg13_lv_pmos[vds] @n.xhead.xmp.nsg13_lv_pmos[vdss]

* ------------------------------------------------------------------------------
* Output high
* ------------------------------------------------------------------------------
op
set supply = $&v(vdd)
set voh = $&v(y)
let vdd_v      = v(vdd)
let voh_v      = v(y)
let vbp_v      = v(vbp)
let vbc_v      = v(vbc)

* PSP gives vds and vdss of a PMOS as magnitudes, so vds reads as V_SD.
let vsd_mp_v   = @n.xdut.xmp.nsg13_lv_pmos[vds]
let vdss_mp_v  = @n.xdut.xmp.nsg13_lv_pmos[vdss]
let vsd_mc_v   = @n.xdut.xmc.nsg13_lv_pmos[vds]
let vdss_mc_v  = @n.xdut.xmc.nsg13_lv_pmos[vdss]
let vt_md_v    = @n.xdut.xmd.nsg13_lv_nmos[vth]
let stack_v    = vdd_v - voh_v - vdss_mp_v - vdss_mc_v

echo "figure vdd_v $&vdd_v"
echo "figure voh_v $&voh_v"
echo "figure vbp_v $&vbp_v"
echo "figure vbc_v $&vbc_v"
echo "figure vsd_mp_v $&vsd_mp_v"
echo "figure vdss_mp_v $&vdss_mp_v"
echo "figure vsd_mc_v $&vsd_mc_v"
echo "figure vdss_mc_v $&vdss_mc_v"
echo "figure stack_v $&stack_v"
echo "figure vt_md_v $&vt_md_v"

* ------------------------------------------------------------------------------
* Threshold, and V_t of M_L there
* ------------------------------------------------------------------------------
dc vsweep 0 $supply 1m
let above = v(ys) - v(a)
meas dc vth find v(a) when above = 0 fall = 1
echo "figure vth_v $&vth"

alter vsweep dc = $&vth
op
let vt_ml_v      = @n.xsweep.xml.nsg13_lv_nmos[vth]
let ids_ml       = @n.xsweep.xml.nsg13_lv_nmos[ids]
let ids_md       = @n.xsweep.xmd.nsg13_lv_nmos[ids]
let ml_share_pct = 100 * ids_ml / (ids_ml + ids_md)
echo "figure vt_ml_v $&vt_ml_v"
echo "figure ml_share_pct $&ml_share_pct"
alter vsweep dc = 0

* ------------------------------------------------------------------------------
* Terminal knee and M_P against its saturation voltage
* ------------------------------------------------------------------------------
dc vforce $voh $supply 0.5m
let stack = i(vhead)
let knee_current = 0.95 * stack[0]
meas dc knee find v(yh) when stack = $&knee_current fall = 1

* In the square law, M_P's current is 5 % below its saturated value at
* V_SD = (1 - sqrt(0.05)) vdss, which is the point compared with the knee.
let triode    = 1 - sqrt(0.05)
let vsd_head  = @n.xhead.xmp.nsg13_lv_pmos[vds]
let vdss_head = @n.xhead.xmp.nsg13_lv_pmos[vdss]
let onset_gap = vsd_head - vdss_head
let edge_gap  = vsd_head - triode * vdss_head
* Both crossings fail, and so does the run, if M_P starts below them at V_OH.
meas dc onset find v(yh) when onset_gap = 0 fall = 1
meas dc edge  find v(yh) when edge_gap = 0 fall = 1

let headroom_v       = knee - $voh
let onset_headroom_v = onset - $voh
let vdss_headroom_v  = edge - $voh
let head_start_ua    = 1e6 * stack[0]
echo "figure head_start_ua $&head_start_ua"
echo "figure knee_v $&knee"
echo "figure headroom_v $&headroom_v"
echo "figure onset_headroom_v $&onset_headroom_v"
echo "figure vdss_headroom_v $&vdss_headroom_v"
.endc

.end
