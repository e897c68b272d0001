gv_levels: levels and load capacitance of the Gv study's variants
* ------------------------------------------------------------------------------
* gv_levels.sp    Gv study: levels, current and C on Y of each variant
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The stages under test follow xbias, on which nothing switches; their
* loads and the swept copies share a second bias slice with a row's taps.
vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref
xline vdd 0 vbp_line vbc_line csl_bias_ref
xtap1 vdd 0 vbp_line vbc_line csl_tap
xtap2 vdd 0 vbp_line vbc_line csl_tap
xtap3 vdd 0 vbp_line vbc_line csl_tap
xtap4 vdd 0 vbp_line vbc_line csl_tap

* ------------------------------------------------------------------------------
* Swept copies, rated load
* ------------------------------------------------------------------------------
* Each variant has its own supply for its current, four x1 inputs and 2 fF
* on Y, and a 0 A source into Y that the AC runs drive one at a time.
vsweep a 0 0

vs_gv2  ds_gv2 0 {vdd}
xs_gv2  a y_gv2 ds_gv2 0 vbp_line vbc_line csl_inv_gv2
xl1_gv2 y_gv2 z1_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv2 y_gv2 z2_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv2 y_gv2 z3_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv2 y_gv2 z4_gv2 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv2  y_gv2 0 2f
iac_gv2 0 y_gv2 dc 0 ac 0

vs_gv3  ds_gv3 0 {vdd}
xs_gv3  a y_gv3 ds_gv3 0 vbp_line vbc_line csl_inv_gv3
xl1_gv3 y_gv3 z1_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv3 y_gv3 z2_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv3 y_gv3 z3_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv3 y_gv3 z4_gv3 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv3  y_gv3 0 2f
iac_gv3 0 y_gv3 dc 0 ac 0

vs_gv4  ds_gv4 0 {vdd}
xs_gv4  a y_gv4 ds_gv4 0 vbp_line vbc_line csl_inv_gv4
xl1_gv4 y_gv4 z1_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv4 y_gv4 z2_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv4 y_gv4 z3_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv4 y_gv4 z4_gv4 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv4  y_gv4 0 2f
iac_gv4 0 y_gv4 dc 0 ac 0

vs_gv5  ds_gv5 0 {vdd}
xs_gv5  a y_gv5 ds_gv5 0 vbp_line vbc_line csl_inv_gv5
xl1_gv5 y_gv5 z1_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv5 y_gv5 z2_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv5 y_gv5 z3_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv5 y_gv5 z4_gv5 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv5  y_gv5 0 2f
iac_gv5 0 y_gv5 dc 0 ac 0

vs_gv6  ds_gv6 0 {vdd}
xs_gv6  a y_gv6 ds_gv6 0 vbp_line vbc_line csl_inv_gv6
xl1_gv6 y_gv6 z1_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv6 y_gv6 z2_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv6 y_gv6 z3_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv6 y_gv6 z4_gv6 vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv6  y_gv6 0 2f
iac_gv6 0 y_gv6 dc 0 ac 0

vs_gv2_cascode  ds_gv2_cascode 0 {vdd}
xs_gv2_cascode  a y_gv2_cascode ds_gv2_cascode 0 vbp_line vbc_line csl_inv_gv2_cascode
xl1_gv2_cascode y_gv2_cascode z1_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv2_cascode y_gv2_cascode z2_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv2_cascode y_gv2_cascode z3_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv2_cascode y_gv2_cascode z4_gv2_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv2_cascode  y_gv2_cascode 0 2f
iac_gv2_cascode 0 y_gv2_cascode dc 0 ac 0

vs_gv3_cascode  ds_gv3_cascode 0 {vdd}
xs_gv3_cascode  a y_gv3_cascode ds_gv3_cascode 0 vbp_line vbc_line csl_inv_gv3_cascode
xl1_gv3_cascode y_gv3_cascode z1_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv3_cascode y_gv3_cascode z2_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv3_cascode y_gv3_cascode z3_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv3_cascode y_gv3_cascode z4_gv3_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv3_cascode  y_gv3_cascode 0 2f
iac_gv3_cascode 0 y_gv3_cascode dc 0 ac 0

vs_gv4_cascode  ds_gv4_cascode 0 {vdd}
xs_gv4_cascode  a y_gv4_cascode ds_gv4_cascode 0 vbp_line vbc_line csl_inv_gv4_cascode
xl1_gv4_cascode y_gv4_cascode z1_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv4_cascode y_gv4_cascode z2_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv4_cascode y_gv4_cascode z3_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv4_cascode y_gv4_cascode z4_gv4_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv4_cascode  y_gv4_cascode 0 2f
iac_gv4_cascode 0 y_gv4_cascode dc 0 ac 0

vs_gv5_cascode  ds_gv5_cascode 0 {vdd}
xs_gv5_cascode  a y_gv5_cascode ds_gv5_cascode 0 vbp_line vbc_line csl_inv_gv5_cascode
xl1_gv5_cascode y_gv5_cascode z1_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv5_cascode y_gv5_cascode z2_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv5_cascode y_gv5_cascode z3_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv5_cascode y_gv5_cascode z4_gv5_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv5_cascode  y_gv5_cascode 0 2f
iac_gv5_cascode 0 y_gv5_cascode dc 0 ac 0

vs_gv6_cascode  ds_gv6_cascode 0 {vdd}
xs_gv6_cascode  a y_gv6_cascode ds_gv6_cascode 0 vbp_line vbc_line csl_inv_gv6_cascode
xl1_gv6_cascode y_gv6_cascode z1_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl2_gv6_cascode y_gv6_cascode z2_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl3_gv6_cascode y_gv6_cascode z3_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
xl4_gv6_cascode y_gv6_cascode z4_gv6_cascode vdd 0 vbp_line vbc_line csl_inv_x1
cw_gv6_cascode  y_gv6_cascode 0 2f
iac_gv6_cascode 0 y_gv6_cascode dc 0 ac 0

.control
set num_threads = 1
set numdgt = 6
option noinit

* ------------------------------------------------------------------------------
* Levels and current, input low
* ------------------------------------------------------------------------------
op
set supply = $&v(vdd)
set voh_gv2 = $&v(y_gv2)
let ua_gv2 = -1e6 * i(vs_gv2)
echo "gv2_voh = $voh_gv2"
echo "gv2_current = $&ua_gv2"
set voh_gv3 = $&v(y_gv3)
let ua_gv3 = -1e6 * i(vs_gv3)
echo "gv3_voh = $voh_gv3"
echo "gv3_current = $&ua_gv3"
set voh_gv4 = $&v(y_gv4)
let ua_gv4 = -1e6 * i(vs_gv4)
echo "gv4_voh = $voh_gv4"
echo "gv4_current = $&ua_gv4"
set voh_gv5 = $&v(y_gv5)
let ua_gv5 = -1e6 * i(vs_gv5)
echo "gv5_voh = $voh_gv5"
echo "gv5_current = $&ua_gv5"
set voh_gv6 = $&v(y_gv6)
let ua_gv6 = -1e6 * i(vs_gv6)
echo "gv6_voh = $voh_gv6"
echo "gv6_current = $&ua_gv6"
set voh_gv2_cascode = $&v(y_gv2_cascode)
let ua_gv2_cascode = -1e6 * i(vs_gv2_cascode)
echo "gv2_cascode_voh = $voh_gv2_cascode"
echo "gv2_cascode_current = $&ua_gv2_cascode"
set voh_gv3_cascode = $&v(y_gv3_cascode)
let ua_gv3_cascode = -1e6 * i(vs_gv3_cascode)
echo "gv3_cascode_voh = $voh_gv3_cascode"
echo "gv3_cascode_current = $&ua_gv3_cascode"
set voh_gv4_cascode = $&v(y_gv4_cascode)
let ua_gv4_cascode = -1e6 * i(vs_gv4_cascode)
echo "gv4_cascode_voh = $voh_gv4_cascode"
echo "gv4_cascode_current = $&ua_gv4_cascode"
set voh_gv5_cascode = $&v(y_gv5_cascode)
let ua_gv5_cascode = -1e6 * i(vs_gv5_cascode)
echo "gv5_cascode_voh = $voh_gv5_cascode"
echo "gv5_cascode_current = $&ua_gv5_cascode"
set voh_gv6_cascode = $&v(y_gv6_cascode)
let ua_gv6_cascode = -1e6 * i(vs_gv6_cascode)
echo "gv6_cascode_voh = $voh_gv6_cascode"
echo "gv6_cascode_current = $&ua_gv6_cascode"

* ------------------------------------------------------------------------------
* Capacitance on Y at V_OH, then at V_OL
* ------------------------------------------------------------------------------
* One variant at a time takes 1 A of AC into its Y, so that C = Im(1/v)/w.
alter @iac_gv2[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv2)) / (2 * pi * 1e9)
set c_high_gv2 = $&cx
alter @iac_gv2[acmag] = 0
alter @iac_gv3[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv3)) / (2 * pi * 1e9)
set c_high_gv3 = $&cx
alter @iac_gv3[acmag] = 0
alter @iac_gv4[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv4)) / (2 * pi * 1e9)
set c_high_gv4 = $&cx
alter @iac_gv4[acmag] = 0
alter @iac_gv5[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv5)) / (2 * pi * 1e9)
set c_high_gv5 = $&cx
alter @iac_gv5[acmag] = 0
alter @iac_gv6[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv6)) / (2 * pi * 1e9)
set c_high_gv6 = $&cx
alter @iac_gv6[acmag] = 0
alter @iac_gv2_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv2_cascode)) / (2 * pi * 1e9)
set c_high_gv2_cascode = $&cx
alter @iac_gv2_cascode[acmag] = 0
alter @iac_gv3_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv3_cascode)) / (2 * pi * 1e9)
set c_high_gv3_cascode = $&cx
alter @iac_gv3_cascode[acmag] = 0
alter @iac_gv4_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv4_cascode)) / (2 * pi * 1e9)
set c_high_gv4_cascode = $&cx
alter @iac_gv4_cascode[acmag] = 0
alter @iac_gv5_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv5_cascode)) / (2 * pi * 1e9)
set c_high_gv5_cascode = $&cx
alter @iac_gv5_cascode[acmag] = 0
alter @iac_gv6_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv6_cascode)) / (2 * pi * 1e9)
set c_high_gv6_cascode = $&cx
alter @iac_gv6_cascode[acmag] = 0
let high_in = 0.72 * $supply
alter vsweep dc = $&high_in
alter @iac_gv2[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv2)) / (2 * pi * 1e9)
set c_low_gv2 = $&cx
alter @iac_gv2[acmag] = 0
alter @iac_gv3[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv3)) / (2 * pi * 1e9)
set c_low_gv3 = $&cx
alter @iac_gv3[acmag] = 0
alter @iac_gv4[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv4)) / (2 * pi * 1e9)
set c_low_gv4 = $&cx
alter @iac_gv4[acmag] = 0
alter @iac_gv5[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv5)) / (2 * pi * 1e9)
set c_low_gv5 = $&cx
alter @iac_gv5[acmag] = 0
alter @iac_gv6[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv6)) / (2 * pi * 1e9)
set c_low_gv6 = $&cx
alter @iac_gv6[acmag] = 0
alter @iac_gv2_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv2_cascode)) / (2 * pi * 1e9)
set c_low_gv2_cascode = $&cx
alter @iac_gv2_cascode[acmag] = 0
alter @iac_gv3_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv3_cascode)) / (2 * pi * 1e9)
set c_low_gv3_cascode = $&cx
alter @iac_gv3_cascode[acmag] = 0
alter @iac_gv4_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv4_cascode)) / (2 * pi * 1e9)
set c_low_gv4_cascode = $&cx
alter @iac_gv4_cascode[acmag] = 0
alter @iac_gv5_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv5_cascode)) / (2 * pi * 1e9)
set c_low_gv5_cascode = $&cx
alter @iac_gv5_cascode[acmag] = 0
alter @iac_gv6_cascode[acmag] = 1
ac lin 1 1g 1g
let cx = 1e15 * imag(1 / v(y_gv6_cascode)) / (2 * pi * 1e9)
set c_low_gv6_cascode = $&cx
alter @iac_gv6_cascode[acmag] = 0
alter vsweep dc = 0
let cl_gv2 = ($c_high_gv2 + $c_low_gv2) / 2
echo "gv2_cload_ff = $&cl_gv2"
echo "gv2_cload_high_ff = $c_high_gv2"
echo "gv2_cload_low_ff = $c_low_gv2"
let cl_gv3 = ($c_high_gv3 + $c_low_gv3) / 2
echo "gv3_cload_ff = $&cl_gv3"
echo "gv3_cload_high_ff = $c_high_gv3"
echo "gv3_cload_low_ff = $c_low_gv3"
let cl_gv4 = ($c_high_gv4 + $c_low_gv4) / 2
echo "gv4_cload_ff = $&cl_gv4"
echo "gv4_cload_high_ff = $c_high_gv4"
echo "gv4_cload_low_ff = $c_low_gv4"
let cl_gv5 = ($c_high_gv5 + $c_low_gv5) / 2
echo "gv5_cload_ff = $&cl_gv5"
echo "gv5_cload_high_ff = $c_high_gv5"
echo "gv5_cload_low_ff = $c_low_gv5"
let cl_gv6 = ($c_high_gv6 + $c_low_gv6) / 2
echo "gv6_cload_ff = $&cl_gv6"
echo "gv6_cload_high_ff = $c_high_gv6"
echo "gv6_cload_low_ff = $c_low_gv6"
let cl_gv2_cascode = ($c_high_gv2_cascode + $c_low_gv2_cascode) / 2
echo "gv2_cascode_cload_ff = $&cl_gv2_cascode"
echo "gv2_cascode_cload_high_ff = $c_high_gv2_cascode"
echo "gv2_cascode_cload_low_ff = $c_low_gv2_cascode"
let cl_gv3_cascode = ($c_high_gv3_cascode + $c_low_gv3_cascode) / 2
echo "gv3_cascode_cload_ff = $&cl_gv3_cascode"
echo "gv3_cascode_cload_high_ff = $c_high_gv3_cascode"
echo "gv3_cascode_cload_low_ff = $c_low_gv3_cascode"
let cl_gv4_cascode = ($c_high_gv4_cascode + $c_low_gv4_cascode) / 2
echo "gv4_cascode_cload_ff = $&cl_gv4_cascode"
echo "gv4_cascode_cload_high_ff = $c_high_gv4_cascode"
echo "gv4_cascode_cload_low_ff = $c_low_gv4_cascode"
let cl_gv5_cascode = ($c_high_gv5_cascode + $c_low_gv5_cascode) / 2
echo "gv5_cascode_cload_ff = $&cl_gv5_cascode"
echo "gv5_cascode_cload_high_ff = $c_high_gv5_cascode"
echo "gv5_cascode_cload_low_ff = $c_low_gv5_cascode"
let cl_gv6_cascode = ($c_high_gv6_cascode + $c_low_gv6_cascode) / 2
echo "gv6_cascode_cload_ff = $&cl_gv6_cascode"
echo "gv6_cascode_cload_high_ff = $c_high_gv6_cascode"
echo "gv6_cascode_cload_low_ff = $c_low_gv6_cascode"

* ------------------------------------------------------------------------------
* Transfer curves: V_OL at the variant's own V_OH, unity-gain points, V_TH
* ------------------------------------------------------------------------------
* A curve whose gain never reaches -1 has no V_IL or V_IH, and the run
* fails on the missing measure.
dc vsweep 0 $supply 1m
let gain_gv2 = deriv(v(y_gv2))
let above_gv2 = v(y_gv2) - v(a)
meas dc vol_gv2 find v(y_gv2) at = $voh_gv2
meas dc vil_gv2 find v(a) when gain_gv2 = -1 fall = 1
meas dc vih_gv2 find v(a) when gain_gv2 = -1 rise = 1
meas dc vth_gv2 find v(a) when above_gv2 = 0 fall = 1
let nm_h_gv2 = $voh_gv2 - vih_gv2
let nm_l_gv2 = vil_gv2 - vol_gv2
echo "gv2_vol = $&vol_gv2"
echo "gv2_vil = $&vil_gv2"
echo "gv2_vih = $&vih_gv2"
echo "gv2_vth = $&vth_gv2"
echo "gv2_nm_h = $&nm_h_gv2"
echo "gv2_nm_l = $&nm_l_gv2"
let gain_gv3 = deriv(v(y_gv3))
let above_gv3 = v(y_gv3) - v(a)
meas dc vol_gv3 find v(y_gv3) at = $voh_gv3
meas dc vil_gv3 find v(a) when gain_gv3 = -1 fall = 1
meas dc vih_gv3 find v(a) when gain_gv3 = -1 rise = 1
meas dc vth_gv3 find v(a) when above_gv3 = 0 fall = 1
let nm_h_gv3 = $voh_gv3 - vih_gv3
let nm_l_gv3 = vil_gv3 - vol_gv3
echo "gv3_vol = $&vol_gv3"
echo "gv3_vil = $&vil_gv3"
echo "gv3_vih = $&vih_gv3"
echo "gv3_vth = $&vth_gv3"
echo "gv3_nm_h = $&nm_h_gv3"
echo "gv3_nm_l = $&nm_l_gv3"
let gain_gv4 = deriv(v(y_gv4))
let above_gv4 = v(y_gv4) - v(a)
meas dc vol_gv4 find v(y_gv4) at = $voh_gv4
meas dc vil_gv4 find v(a) when gain_gv4 = -1 fall = 1
meas dc vih_gv4 find v(a) when gain_gv4 = -1 rise = 1
meas dc vth_gv4 find v(a) when above_gv4 = 0 fall = 1
let nm_h_gv4 = $voh_gv4 - vih_gv4
let nm_l_gv4 = vil_gv4 - vol_gv4
echo "gv4_vol = $&vol_gv4"
echo "gv4_vil = $&vil_gv4"
echo "gv4_vih = $&vih_gv4"
echo "gv4_vth = $&vth_gv4"
echo "gv4_nm_h = $&nm_h_gv4"
echo "gv4_nm_l = $&nm_l_gv4"
let gain_gv5 = deriv(v(y_gv5))
let above_gv5 = v(y_gv5) - v(a)
meas dc vol_gv5 find v(y_gv5) at = $voh_gv5
meas dc vil_gv5 find v(a) when gain_gv5 = -1 fall = 1
meas dc vih_gv5 find v(a) when gain_gv5 = -1 rise = 1
meas dc vth_gv5 find v(a) when above_gv5 = 0 fall = 1
let nm_h_gv5 = $voh_gv5 - vih_gv5
let nm_l_gv5 = vil_gv5 - vol_gv5
echo "gv5_vol = $&vol_gv5"
echo "gv5_vil = $&vil_gv5"
echo "gv5_vih = $&vih_gv5"
echo "gv5_vth = $&vth_gv5"
echo "gv5_nm_h = $&nm_h_gv5"
echo "gv5_nm_l = $&nm_l_gv5"
let gain_gv6 = deriv(v(y_gv6))
let above_gv6 = v(y_gv6) - v(a)
meas dc vol_gv6 find v(y_gv6) at = $voh_gv6
meas dc vil_gv6 find v(a) when gain_gv6 = -1 fall = 1
meas dc vih_gv6 find v(a) when gain_gv6 = -1 rise = 1
meas dc vth_gv6 find v(a) when above_gv6 = 0 fall = 1
let nm_h_gv6 = $voh_gv6 - vih_gv6
let nm_l_gv6 = vil_gv6 - vol_gv6
echo "gv6_vol = $&vol_gv6"
echo "gv6_vil = $&vil_gv6"
echo "gv6_vih = $&vih_gv6"
echo "gv6_vth = $&vth_gv6"
echo "gv6_nm_h = $&nm_h_gv6"
echo "gv6_nm_l = $&nm_l_gv6"
let gain_gv2_cascode = deriv(v(y_gv2_cascode))
let above_gv2_cascode = v(y_gv2_cascode) - v(a)
meas dc vol_gv2_cascode find v(y_gv2_cascode) at = $voh_gv2_cascode
meas dc vil_gv2_cascode find v(a) when gain_gv2_cascode = -1 fall = 1
meas dc vih_gv2_cascode find v(a) when gain_gv2_cascode = -1 rise = 1
meas dc vth_gv2_cascode find v(a) when above_gv2_cascode = 0 fall = 1
let nm_h_gv2_cascode = $voh_gv2_cascode - vih_gv2_cascode
let nm_l_gv2_cascode = vil_gv2_cascode - vol_gv2_cascode
echo "gv2_cascode_vol = $&vol_gv2_cascode"
echo "gv2_cascode_vil = $&vil_gv2_cascode"
echo "gv2_cascode_vih = $&vih_gv2_cascode"
echo "gv2_cascode_vth = $&vth_gv2_cascode"
echo "gv2_cascode_nm_h = $&nm_h_gv2_cascode"
echo "gv2_cascode_nm_l = $&nm_l_gv2_cascode"
let gain_gv3_cascode = deriv(v(y_gv3_cascode))
let above_gv3_cascode = v(y_gv3_cascode) - v(a)
meas dc vol_gv3_cascode find v(y_gv3_cascode) at = $voh_gv3_cascode
meas dc vil_gv3_cascode find v(a) when gain_gv3_cascode = -1 fall = 1
meas dc vih_gv3_cascode find v(a) when gain_gv3_cascode = -1 rise = 1
meas dc vth_gv3_cascode find v(a) when above_gv3_cascode = 0 fall = 1
let nm_h_gv3_cascode = $voh_gv3_cascode - vih_gv3_cascode
let nm_l_gv3_cascode = vil_gv3_cascode - vol_gv3_cascode
echo "gv3_cascode_vol = $&vol_gv3_cascode"
echo "gv3_cascode_vil = $&vil_gv3_cascode"
echo "gv3_cascode_vih = $&vih_gv3_cascode"
echo "gv3_cascode_vth = $&vth_gv3_cascode"
echo "gv3_cascode_nm_h = $&nm_h_gv3_cascode"
echo "gv3_cascode_nm_l = $&nm_l_gv3_cascode"
let gain_gv4_cascode = deriv(v(y_gv4_cascode))
let above_gv4_cascode = v(y_gv4_cascode) - v(a)
meas dc vol_gv4_cascode find v(y_gv4_cascode) at = $voh_gv4_cascode
meas dc vil_gv4_cascode find v(a) when gain_gv4_cascode = -1 fall = 1
meas dc vih_gv4_cascode find v(a) when gain_gv4_cascode = -1 rise = 1
meas dc vth_gv4_cascode find v(a) when above_gv4_cascode = 0 fall = 1
let nm_h_gv4_cascode = $voh_gv4_cascode - vih_gv4_cascode
let nm_l_gv4_cascode = vil_gv4_cascode - vol_gv4_cascode
echo "gv4_cascode_vol = $&vol_gv4_cascode"
echo "gv4_cascode_vil = $&vil_gv4_cascode"
echo "gv4_cascode_vih = $&vih_gv4_cascode"
echo "gv4_cascode_vth = $&vth_gv4_cascode"
echo "gv4_cascode_nm_h = $&nm_h_gv4_cascode"
echo "gv4_cascode_nm_l = $&nm_l_gv4_cascode"
let gain_gv5_cascode = deriv(v(y_gv5_cascode))
let above_gv5_cascode = v(y_gv5_cascode) - v(a)
meas dc vol_gv5_cascode find v(y_gv5_cascode) at = $voh_gv5_cascode
meas dc vil_gv5_cascode find v(a) when gain_gv5_cascode = -1 fall = 1
meas dc vih_gv5_cascode find v(a) when gain_gv5_cascode = -1 rise = 1
meas dc vth_gv5_cascode find v(a) when above_gv5_cascode = 0 fall = 1
let nm_h_gv5_cascode = $voh_gv5_cascode - vih_gv5_cascode
let nm_l_gv5_cascode = vil_gv5_cascode - vol_gv5_cascode
echo "gv5_cascode_vol = $&vol_gv5_cascode"
echo "gv5_cascode_vil = $&vil_gv5_cascode"
echo "gv5_cascode_vih = $&vih_gv5_cascode"
echo "gv5_cascode_vth = $&vth_gv5_cascode"
echo "gv5_cascode_nm_h = $&nm_h_gv5_cascode"
echo "gv5_cascode_nm_l = $&nm_l_gv5_cascode"
let gain_gv6_cascode = deriv(v(y_gv6_cascode))
let above_gv6_cascode = v(y_gv6_cascode) - v(a)
meas dc vol_gv6_cascode find v(y_gv6_cascode) at = $voh_gv6_cascode
meas dc vil_gv6_cascode find v(a) when gain_gv6_cascode = -1 fall = 1
meas dc vih_gv6_cascode find v(a) when gain_gv6_cascode = -1 rise = 1
meas dc vth_gv6_cascode find v(a) when above_gv6_cascode = 0 fall = 1
let nm_h_gv6_cascode = $voh_gv6_cascode - vih_gv6_cascode
let nm_l_gv6_cascode = vil_gv6_cascode - vol_gv6_cascode
echo "gv6_cascode_vol = $&vol_gv6_cascode"
echo "gv6_cascode_vil = $&vil_gv6_cascode"
echo "gv6_cascode_vih = $&vih_gv6_cascode"
echo "gv6_cascode_vth = $&vth_gv6_cascode"
echo "gv6_cascode_nm_h = $&nm_h_gv6_cascode"
echo "gv6_cascode_nm_l = $&nm_l_gv6_cascode"
.endc

.end
