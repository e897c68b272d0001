vdsat: saturation voltages of M_P and M_C on the schematic, output high
* ------------------------------------------------------------------------------
* vdsat.sp    M_P and M_C saturation voltages
* ------------------------------------------------------------------------------

* The extracted devices have no fixed names, so this deck always takes the
* schematic, also in the extracted run.
.include corner.inc
.include schematic.inc
.include bias.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd 0 {vsupply}
xbias vbp vbc vdd 0 csl_bias_ideal

* ------------------------------------------------------------------------------
* Slice with its output high
* ------------------------------------------------------------------------------
vlow   slow 0 {vlow}
xshape slow n1 vdd 0 vbp vbc csl_inv_x1
xdrive n1   a  vdd 0 vbp vbc csl_inv_x1

vslice dslice 0 {vsupply}
xdut a y dslice 0 vbp vbc csl_inv_x1

.control
set num_threads = 1
set numdgt = 6

op

* PSP gives vds and vdss as magnitudes for a PMOS, so they read as V_SD.
let vdsat_mp = @n.xdut.xmp.nsg13_lv_pmos[vdss]
let vdsat_mc = @n.xdut.xmc.nsg13_lv_pmos[vdss]
let vds_mp   = @n.xdut.xmp.nsg13_lv_pmos[vds]
let vds_mc   = @n.xdut.xmc.nsg13_lv_pmos[vds]
let vsd_mp   = v(dslice) - v(xdut.x)
let vsd_mc   = v(xdut.x) - v(y)

echo "figure vdsat_mp_v $&vdsat_mp"
echo "figure vdsat_mc_v $&vdsat_mc"
echo "figure device_vsd_mp_v $&vds_mp"
echo "figure device_vsd_mc_v $&vds_mc"
echo "figure schematic_vsd_mp_v $&vsd_mp"
echo "figure schematic_vsd_mc_v $&vsd_mc"
.endc

.end
