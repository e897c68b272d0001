tapcap: VBP capacitance of one csl_tap and one csl_inv_x1 at the bias point
* ------------------------------------------------------------------------------
* tapcap.sp    VBP capacitance of csl_tap and csl_inv_x1
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include csl.inc

* bias point of the review decks at tt 27 C
.param vsupply = 1.2
.param vbias   = 0.652
.temp 27

vdd vdd 0 {vsupply}

* tap capacitor as in cdl/csl_tap.cdl
vtap gtap 0 dc {vbias} ac 1
xcap vdd gtap vdd vdd sg13_lv_pmos w=4u l=2.54u ng=1

* x1 slice with its output high, driven by a low input
vinv ginv 0 dc {vbias} ac 1
xinv y 0 ginv vdd 0 csl_inv_x1

.control
set num_threads = 1
ac lin 1 1meg 1meg
let ctap = -imag(i(vtap)) / (2 * pi * 1e6)
let cinv = -imag(i(vinv)) / (2 * pi * 1e6)
print ctap cinv
.endc

.end
