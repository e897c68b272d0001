tapcap: VBP and VBC capacitance of one csl_tap at the operating point
* ------------------------------------------------------------------------------
* tapcap.sp    csl_tap decoupling on VBP and VBC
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
* One tap per line under test
* ------------------------------------------------------------------------------
* Each tap sees AC on one line only, so the VBP to VBC coupling inside the
* tap counts towards the line under test.
vtbp vbp ptap dc 0 ac 1
vtbc vbc ctap dc 0 ac 1
xtapp vdd 0 ptap vbc  csl_tap
xtapc vdd 0 vbp  ctap csl_tap

.control
set num_threads = 1
set numdgt = 6

ac lin 1 1meg 1meg
let cbp = -imag(i(vtbp)) / (2 * pi * 1e6)
let cbc = -imag(i(vtbc)) / (2 * pi * 1e6)
let cap_tap_vbp_ff = 1e15 * real(cbp)
let cap_tap_vbc_ff = 1e15 * real(cbc)
echo "figure cap_tap_vbp_ff $&cap_tap_vbp_ff"
echo "figure cap_tap_vbc_ff $&cap_tap_vbc_ff"
.endc

.end
