restorer_tt: csl2cmos_x1 static current, planned and paired, tt 1.2 V
* ------------------------------------------------------------------------------
* restorer_tt.sp    restorer static current, tt 27 C
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include csl.inc
.temp 27

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd    0  1.2
vplan  vplan  0  1.2
vplano vplano 0  1.2
vpair  vpair  0  1.2
vpairi vpairi 0  1.2
vpairo vpairo 0  1.2
xbias  vbp vdd 0 csl_bias_ideal

* ------------------------------------------------------------------------------
* Input at CSL levels
* ------------------------------------------------------------------------------
vin    s  0 0
xfirst n1 s  vbp vdd 0 csl_inv_x1
xdrive a  n1 vbp vdd 0 csl_inv_x1

* ------------------------------------------------------------------------------
* Restorers under test
* ------------------------------------------------------------------------------
xplan  yplan a vbp vplan vplano        0 csl2cmos_x1
xpair  ypair a vbp vpair vpairi vpairo 0 csl2cmos_pair

.control
set num_threads = 1
set numdgt = 4

foreach level 0 1.2
  alter vin dc = $level
  op

  let plan_source   = -i(vplan)
  let plan_cmos     = -i(vplano)
  let plan_total    = plan_source + plan_cmos
  let pair_source   = -i(vpair)
  let pair_inverter = -i(vpairi)
  let pair_cmos     = -i(vpairo)
  let pair_total    = pair_source + pair_inverter + pair_cmos

* vdd feeds the replica and the two input stages
  let slice         = -i(vdd) / 3

  echo "state vin $level a $&v(a)"
  echo "  plan  z $&v(xplan.z) y $&v(yplan) source $&plan_source cmos $&plan_cmos total $&plan_total"
  echo "  pair  z $&v(xpair.xmain.z) z2 $&v(xpair.z2) abar $&v(xpair.abar) y $&v(ypair)"
  echo "  pair  source $&pair_source inverter $&pair_inverter cmos $&pair_cmos total $&pair_total"
  echo "  slice current $&slice"
end
.endc

.end
