vbp: bias lines while a 400-slice block switches one way
* ------------------------------------------------------------------------------
* vbp.sp    VBP and VBC disturbance of a block switching one way
* ------------------------------------------------------------------------------

.param slices  = 400
.param taps    = {floor(slices / 5)}
.param fills   = {floor((10 * slices + 23) / 24)}
.param low     = 0.08
.param high    = {0.72 * vdd}

* The input ramps in 100 ps, faster than any x1 output (0.46 ns from 10 % to
* 90 % at fan-out one), so that the bench covers whatever drives the block.
* Each event is given 1.2 us, four times the 0.3 us time constant with which
* the bias loop brings VBP back at ss and 125 C.
.param ramp    = 100p
.param rise_at = 10n
.param fall_at = 1.21u
.param stop    = 2.41u
.csparam stop  = {stop}

* ------------------------------------------------------------------------------
* Supply and bias slice
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref

* ------------------------------------------------------------------------------
* Block input at the CSL levels
* ------------------------------------------------------------------------------
vin a 0 pwl(0 {low} {rise_at} {low} {rise_at + ramp} {high}
+           {fall_at} {high} {fall_at + ramp} {low})

* ------------------------------------------------------------------------------
* Switching block
* ------------------------------------------------------------------------------
* One slice stands for the block, and its line currents are copied onto the
* lines slices - 1 more times, which is exact for identical slices.
vblockp vbp pblock 0
vblockc vbc cblock 0
xblock  a y vdd 0 pblock cblock csl_inv_x1
fblockp vbp 0 vblockp {slices - 1}
fblockc vbc 0 vblockc {slices - 1}

* Rated load of 4 x1 inputs and 2 fF. The load stages switch the other way
* from the block and would hand back part of its kick, so they see the line
* voltages through unity-gain sources and draw nothing from the lines.
eloadp pload 0 vbp 0 1
eloadc cload 0 vbc 0 1
xload1 y z1 vdd 0 pload cload csl_inv_x1
xload2 y z2 vdd 0 pload cload csl_inv_x1
xload3 y z3 vdd 0 pload cload csl_inv_x1
xload4 y z4 vdd 0 pload cload csl_inv_x1
cwire  y 0 2f

* ------------------------------------------------------------------------------
* Taps, one for every 5 slices
* ------------------------------------------------------------------------------
vtapp vbp ptap 0
vtapc vbc ctap 0
xtap  vdd 0 ptap ctap csl_tap
ftapp vbp 0 vtapp {taps - 1}
ftapc vbc 0 vtapc {taps - 1}

* ------------------------------------------------------------------------------
* Fill, one csl_fill_8 for every 24 sites of x1 slices
* ------------------------------------------------------------------------------
vfillp vbp pfill 0
vfillc vbc cfill 0
xfill  vdd 0 pfill cfill csl_fill_8
ffillp vbp 0 vfillp {fills - 1}
ffillc vbc 0 vfillc {fills - 1}

* The narrower fills close the gaps of a placed row, one of each here, and
* the rule does not count them.
xgap1  vdd 0 vbp vbc csl_fill_1
xgap2  vdd 0 vbp vbc csl_fill_2
xgap4  vdd 0 vbp vbc csl_fill_4

* ------------------------------------------------------------------------------
* Static slices on the same lines, input low and input high
* ------------------------------------------------------------------------------
vinlow      inlow  0 {low}
vinhigh     inhigh 0 {high}
vstaticlow  vdd dlow  0
vstatichigh vdd dhigh 0
xstaticlow  inlow  ylow  dlow  0 vbp vbc csl_inv_x1
xstatichigh inhigh yhigh dhigh 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 9
set wr_singlescale
set wr_vecnames
* Trapezoidal integration rings on the static supply currents by about
* 0.5 %, so Gear is used. The current spike of the first nanosecond needs
* reltol 1e-6: at 1e-4 it reads 0.5 points low, and 1e-7 moves no figure
* by more than 0.2 points.
option noinit method=gear reltol=1e-6

tran 10p $&stop 0 1n
wrdata vbp.txt v(a) v(vbp) v(vbc) i(vstaticlow) i(vstatichigh)
.endc

.end
