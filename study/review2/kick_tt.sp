kick_tt: VBP step from x1 rows switching one way, tt 1.2 V 27 C
* ------------------------------------------------------------------------------
* kick_tt.sp    VBP kick of x1 rows, tt 27 C
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include csl.inc

.param vsupply = 1.2
.param vhigh   = {k * vsupply}
.param vlow    = 0.078
* least decoupling for 7 mV
.param csized  = 0.31p
.temp 27

.include kick.inc

.end
