kick_ss: VBP step from x1 rows switching one way, ss 1.08 V 125 C
* ------------------------------------------------------------------------------
* kick_ss.sp    VBP kick of x1 rows, ss 125 C
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.include csl.inc

.param vsupply = 1.08
.param vhigh   = {k * vsupply}
.param vlow    = 0.078
* least decoupling for 7 mV
.param csized  = 0.31p
.temp 125

.include kick.inc

.end
