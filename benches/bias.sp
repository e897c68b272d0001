bias: csl_bias_ref levels, start-up and VBP step response
* ------------------------------------------------------------------------------
* bias.sp    replica bias levels, start-up and step response
* ------------------------------------------------------------------------------

.param slices    = 400
.param taps      = {floor(slices / 5)}
.param fills     = {slices > 1 ? floor((10 * slices + 23) / 24) : 0}
.param gaps      = {slices > 1 ? 1 : 0}
.param polarity  = 0
.param charge    = 0.14p
.param ramp_from = {vdd}
.param rise      = 10n
.param hold_low  = 0
.param hold_high = 0
.param step_at   = 100n

* ------------------------------------------------------------------------------
* Supply and bias slice
* ------------------------------------------------------------------------------
vdd   vdd 0     pwl(0 {ramp_from} {rise} {vdd})
vbias vdd dbias 0
xbias dbias 0 vbp vbc csl_bias_ref

* ------------------------------------------------------------------------------
* Line of slices and taps
* ------------------------------------------------------------------------------
vline  vdd dline 0
vlinep vbp pline 0
vlinec vbc cline 0
xline  0 yline dline 0 pline cline csl_inv_x1
flinep vbp 0 vlinep {slices - 1}
flinec vbc 0 vlinec {slices - 1}

* With no taps the gain is -1, which hands the tap's own current back and
* leaves the line without it.
vtapp vbp ptap 0
vtapc vbc ctap 0
xtap  vdd 0 ptap ctap csl_tap
ftapp vbp 0 vtapp {taps - 1}
ftapc vbc 0 vtapc {taps - 1}

* ------------------------------------------------------------------------------
* Fill of the decoupling rule, one csl_fill_8 for every 24 sites of slices
* ------------------------------------------------------------------------------
* A line of one slice holds none, as it holds no tap.
vfillp vbp pfill 0
vfillc vbc cfill 0
xfill  vdd 0 pfill cfill csl_fill_8
ffillp vbp 0 vfillp {fills - 1}
ffillc vbc 0 vfillc {fills - 1}

* The narrower fills close the gaps of a placed row, one of each as in
* benches/vbp.sp, and the rule does not count them. On a line of one slice
* their currents are handed back.
vgap1p vbp pgap1 0
vgap1c vbc cgap1 0
xgap1  vdd 0 pgap1 cgap1 csl_fill_1
fgap1p vbp 0 vgap1p {gaps - 1}
fgap1c vbc 0 vgap1c {gaps - 1}
vgap2p vbp pgap2 0
vgap2c vbc cgap2 0
xgap2  vdd 0 pgap2 cgap2 csl_fill_2
fgap2p vbp 0 vgap2p {gaps - 1}
fgap2c vbc 0 vgap2c {gaps - 1}
vgap4p vbp pgap4 0
vgap4c vbc cgap4 0
xgap4  vdd 0 pgap4 cgap4 csl_fill_4
fgap4p vbp 0 vgap4p {gaps - 1}
fgap4c vbc 0 vgap4c {gaps - 1}

* ------------------------------------------------------------------------------
* Slice 5 mV below the bias slice
* ------------------------------------------------------------------------------
* Its line currents are handed back as well, so that it reads VBP and VBC
* without adding to the line of one slice.
vlow  vdd dlow 5m
vlowp vbp plow 0
vlowc vbc clow 0
xlow  0 ylow dlow 0 plow clow csl_inv_x1
flowp vbp 0 vlowp -1
flowc vbc 0 vlowc -1

* ------------------------------------------------------------------------------
* Hold switches and charge step
* ------------------------------------------------------------------------------
vholdlow  holdlow  0   pwl(0 {hold_low}  {rise} {hold_low}  {rise + 1n} 0)
vholdhigh holdhigh 0   pwl(0 {hold_high} {rise} {hold_high} {rise + 1n} 0)
sholdlow  vbp      0   holdlow  0 hold
sholdhigh vbp      vdd holdhigh 0 hold
.model hold sw vt=0.5 ron=10 roff=1e12

* The step current is also a voltage on drive, one volt per ampere, which is
* written out with VBP and gives the measurement its onset and sign.
vdrive drive 0   pulse(0 {polarity * charge / 100p} {step_at} 1p 1p 99p 1)
gdrive 0     vbp drive 0 1

.control
set num_threads = 1
set numdgt = 6
set wr_singlescale
set wr_vecnames
option noinit

* ------------------------------------------------------------------------------
* Static figures
* ------------------------------------------------------------------------------
op
let current_ua = 1e6 * i(vline)
let error_low  = v(ylow) - v(xbias.vref)
let error_same = v(yline) - v(xbias.vref)
let supply_ua  = 1e6 * i(vbias)
echo "bias_current = $&current_ua"
echo "bias_voh_error = $&error_low"
echo "bias_voh_error = $&error_same"
echo "bias_voh = $&v(yline)"
echo "bias_supply_ua = $&supply_ua"
echo "bias_vbp = $&v(vbp)"
echo "bias_vbc = $&v(vbc)"
echo "bias_vref = $&v(xbias.vref)"
destroy all

* ------------------------------------------------------------------------------
* Charge steps, 5 us after the step
* ------------------------------------------------------------------------------
foreach count 1 400
  foreach sign 1 -1
    alterparam slices   = $count
    alterparam polarity = $sign
    if $sign > 0
      set direction = up
    else
      set direction = down
    end
    reset
    tran 0.1n 5.1u 0 1n
    wrdata step_{$count}_{$direction}.txt v(drive) v(vbp)
    destroy all
  end
end

* One slice's own share of the charge shows the small-signal margin of the
* loop on a line of one slice, where the large step saturates the amplifier.
alterparam slices = 1
alterparam charge = 0.35f
foreach sign 1 -1
  alterparam polarity = $sign
  if $sign > 0
    set direction = up
  else
    set direction = down
  end
  reset
  tran 0.1n 5.1u 0 1n
  wrdata step_small_{$direction}.txt v(drive) v(vbp)
  destroy all
end
alterparam charge = 0.14p

* ------------------------------------------------------------------------------
* Start-up, 5 us after the ramp, on lines of 1 and 400 slices
* ------------------------------------------------------------------------------
alterparam polarity  = 0
alterparam ramp_from = 0
foreach count 1 400
  foreach ramp 10n 10u
    foreach low 1 0
      let high = 1 - $low
      alterparam slices    = $count
      alterparam rise      = $ramp
      alterparam hold_low  = $low
      alterparam hold_high = $&high
      if $low > 0
        set held = vss
      else
        set held = vdd
      end
      reset
      let stop = $ramp + 5u
      tran 1n $&stop 0 2n
      wrdata start_{$count}_{$ramp}_{$held}.txt v(vdd) v(vbp) v(vbc)
      destroy all
    end
  end
end
.endc

.end
