* ------------------------------------------------------------------------------
* corners.lib    corner-temperatures of the spike study
* ------------------------------------------------------------------------------

.lib tt_m40
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib   res_typ
.param vsupply = 1.2
.temp -40
.endl tt_m40

.lib tt_27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib   res_typ
.param vsupply = 1.2
.temp 27
.endl tt_27

.lib tt_125
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib   res_typ
.param vsupply = 1.2
.temp 125
.endl tt_125

.lib ss_m40
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib   res_wcs
.param vsupply = 1.08
.temp -40
.endl ss_m40

.lib ss_27
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib   res_wcs
.param vsupply = 1.08
.temp 27
.endl ss_27

.lib ss_125
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib   res_wcs
.param vsupply = 1.08
.temp 125
.endl ss_125
