op: replica error, slice V_OH and current, bias current and saturation margins
* ------------------------------------------------------------------------------
* op.sp    operating point of the bias and two slices
* ------------------------------------------------------------------------------

.include corner.inc
.include slice.inc
.include bias.inc

* ------------------------------------------------------------------------------
* Bias on its own supply
* ------------------------------------------------------------------------------
vbias dbias 0 {vsupply}
xbias dbias 0 vbp vbc csl_bias_ref

* ------------------------------------------------------------------------------
* Slices with their outputs high
* ------------------------------------------------------------------------------
vsame dsame 0 {vsupply}
vdrop ddrop 0 {vsupply - 0.005}
xsame 0 ysame dsame 0 vbp vbc csl_inv_x1
xdrop 0 ydrop ddrop 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6

op

let replica_error_mv  = 1000 * (v(xbias.ro) - v(xbias.vref))
let voh_error_mv      = 1000 * (v(ysame) - v(xbias.vref))
let voh_drop_error_mv = 1000 * (v(ydrop) - v(xbias.vref))
let i_slice_ua        = -1e6 * i(vsame)
let i_slice_drop_ua   = -1e6 * i(vdrop)
let i_bias_ua         = -1e6 * i(vbias)
let vdd_vbc_v         = v(dbias) - v(vbc)
let vbp_v             = v(vbp)
let vbc_v             = v(vbc)
let vref_v            = v(xbias.vref)

* PSP gives vds and vdss of a PMOS as magnitudes.
let margin_mp_mv = 1000 * (@n.xbias.xmrp.nsg13_lv_pmos[vds] - @n.xbias.xmrp.nsg13_lv_pmos[vdss])
let margin_mc_mv = 1000 * (@n.xbias.xmrc.nsg13_lv_pmos[vds] - @n.xbias.xmrc.nsg13_lv_pmos[vdss])

echo "figure replica_error_mv $&replica_error_mv"
echo "figure voh_error_mv $&voh_error_mv"
echo "figure voh_drop_error_mv $&voh_drop_error_mv"
echo "figure i_slice_ua $&i_slice_ua"
echo "figure i_slice_drop_ua $&i_slice_drop_ua"
echo "figure i_bias_ua $&i_bias_ua"
echo "figure vdd_vbc_v $&vdd_vbc_v"
echo "figure vbp_v $&vbp_v"
echo "figure vbc_v $&vbc_v"
echo "figure vref_v $&vref_v"
echo "figure margin_mp_mv $&margin_mp_mv"
echo "figure margin_mc_mv $&margin_mc_mv"
.endc

.end
