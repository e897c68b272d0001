* ------------------------------------------------------------------------------
* corners.lib    corner-temperatures of the fill decks
* ------------------------------------------------------------------------------

.lib tt_27
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.2
.temp 27
.endl tt_27

.lib tt_m40
.lib cornerMOSlv.lib mos_tt
.param vsupply = 1.2
.temp -40
.endl tt_m40

.lib ss_m40
.lib cornerMOSlv.lib mos_ss
.param vsupply = 1.08
.temp -40
.endl ss_m40

.lib ss_125
.lib cornerMOSlv.lib mos_ss
.param vsupply = 1.08
.temp 125
.endl ss_125
