fillcap: VBP and VBC capacitance of each csl_fill width at the operating point
* ------------------------------------------------------------------------------
* fillcap.sp    csl_fill decoupling on VBP and VBC, csl_tap beside
* ------------------------------------------------------------------------------

.include corner.inc
.include cells.inc
.include bias.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vsupply}
xbias vbp vbc vdd 0 csl_bias_ideal

* ------------------------------------------------------------------------------
* One cell per line under test
* ------------------------------------------------------------------------------
* Each cell sees AC on one line only, so the VBP to VBC coupling inside the
* cell counts towards the line under test, as in study/cascode/tapcap.sp.
vp_fill_1  vbp p_fill_1  dc 0 ac 1
vc_fill_1  vbc c_fill_1  dc 0 ac 1
xp_fill_1  vdd 0 p_fill_1  vbc       csl_fill_1
xc_fill_1  vdd 0 vbp       c_fill_1  csl_fill_1

vp_fill_2  vbp p_fill_2  dc 0 ac 1
vc_fill_2  vbc c_fill_2  dc 0 ac 1
xp_fill_2  vdd 0 p_fill_2  vbc       csl_fill_2
xc_fill_2  vdd 0 vbp       c_fill_2  csl_fill_2

vp_fill_4  vbp p_fill_4  dc 0 ac 1
vc_fill_4  vbc c_fill_4  dc 0 ac 1
xp_fill_4  vdd 0 p_fill_4  vbc       csl_fill_4
xc_fill_4  vdd 0 vbp       c_fill_4  csl_fill_4

vp_fill_8  vbp p_fill_8  dc 0 ac 1
vc_fill_8  vbc c_fill_8  dc 0 ac 1
xp_fill_8  vdd 0 p_fill_8  vbc       csl_fill_8
xc_fill_8  vdd 0 vbp       c_fill_8  csl_fill_8

vp_tap     vbp p_tap     dc 0 ac 1
vc_tap     vbc c_tap     dc 0 ac 1
xp_tap     vdd 0 p_tap     vbc       csl_tap
xc_tap     vdd 0 vbp       c_tap     csl_tap

.control
set num_threads = 1
set numdgt = 6

op
let vdd_minus_vbp_v = v(vdd) - v(vbp)
let vdd_minus_vbc_v = v(vdd) - v(vbc)
echo "figure vdd_minus_vbp_v $&vdd_minus_vbp_v"
echo "figure vdd_minus_vbc_v $&vdd_minus_vbc_v"

ac lin 1 1meg 1meg
let cap_fill_1_vbp_ff = -1e15 * real(imag(i(vp_fill_1)) / (2 * pi * 1e6))
let cap_fill_1_vbc_ff = -1e15 * real(imag(i(vc_fill_1)) / (2 * pi * 1e6))
let cap_fill_2_vbp_ff = -1e15 * real(imag(i(vp_fill_2)) / (2 * pi * 1e6))
let cap_fill_2_vbc_ff = -1e15 * real(imag(i(vc_fill_2)) / (2 * pi * 1e6))
let cap_fill_4_vbp_ff = -1e15 * real(imag(i(vp_fill_4)) / (2 * pi * 1e6))
let cap_fill_4_vbc_ff = -1e15 * real(imag(i(vc_fill_4)) / (2 * pi * 1e6))
let cap_fill_8_vbp_ff = -1e15 * real(imag(i(vp_fill_8)) / (2 * pi * 1e6))
let cap_fill_8_vbc_ff = -1e15 * real(imag(i(vc_fill_8)) / (2 * pi * 1e6))
let cap_tap_vbp_ff = -1e15 * real(imag(i(vp_tap)) / (2 * pi * 1e6))
let cap_tap_vbc_ff = -1e15 * real(imag(i(vc_tap)) / (2 * pi * 1e6))
echo "figure cap_fill_1_vbp_ff $&cap_fill_1_vbp_ff"
echo "figure cap_fill_1_vbc_ff $&cap_fill_1_vbc_ff"
echo "figure cap_fill_2_vbp_ff $&cap_fill_2_vbp_ff"
echo "figure cap_fill_2_vbc_ff $&cap_fill_2_vbc_ff"
echo "figure cap_fill_4_vbp_ff $&cap_fill_4_vbp_ff"
echo "figure cap_fill_4_vbc_ff $&cap_fill_4_vbc_ff"
echo "figure cap_fill_8_vbp_ff $&cap_fill_8_vbp_ff"
echo "figure cap_fill_8_vbc_ff $&cap_fill_8_vbc_ff"
echo "figure cap_tap_vbp_ff $&cap_tap_vbp_ff"
echo "figure cap_tap_vbc_ff $&cap_tap_vbc_ff"
.endc

.end
