edges: x1 output edges at fan-out one and at the rated load
* ------------------------------------------------------------------------------
* edges.sp    10-90 % edges of x1 outputs on the bias slice
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, bias slice and source
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xbias vdd 0 vbp vbc csl_bias_ref
vs    s   0 pwl(0 0.08 1n 0.08 1.1n {0.72 * vdd} 13n {0.72 * vdd} 13.1n 0.08)

* Two x1 stages give the stages under test a driven edge
xshape s  n1 vdd 0 vbp vbc csl_inv_x1
xdrive n1 a  vdd 0 vbp vbc csl_inv_x1

* ------------------------------------------------------------------------------
* Stages under test
* ------------------------------------------------------------------------------
xrated  a yrated  vdd 0 vbp vbc csl_inv_x1
xload1  yrated z1 vdd 0 vbp vbc csl_inv_x1
xload2  yrated z2 vdd 0 vbp vbc csl_inv_x1
xload3  yrated z3 vdd 0 vbp vbc csl_inv_x1
xload4  yrated z4 vdd 0 vbp vbc csl_inv_x1
cwire   yrated 0  2f

xsingle a ysingle vdd 0 vbp vbc csl_inv_x1
xload5  ysingle z5 vdd 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6
option noinit method=gear reltol=1e-4

tran 1p 25n 0 10p

foreach load rated single
  meas tran yhigh find v(y{$load}) at=0.9n
  meas tran ylow  find v(y{$load}) at=12.9n
  let upper = ylow + 0.9 * (yhigh - ylow)
  let lower = ylow + 0.1 * (yhigh - ylow)
  meas tran tfall trig v(y{$load}) val=$&upper fall=1 targ v(y{$load}) val=$&lower fall=1
  meas tran trise trig v(y{$load}) val=$&lower rise=1 targ v(y{$load}) val=$&upper rise=1
  let fall_ns = 1e9 * tfall
  let rise_ns = 1e9 * trise
  echo "figure fall_ns_{$load} $&fall_ns"
  echo "figure rise_ns_{$load} $&rise_ns"
end
.endc

.end
