kick_tap_tt: VBP step from x1 rows switching one way, tt 1.2 V 27 C
* ------------------------------------------------------------------------------
* kick_tap_tt.sp    VBP kick with tap decoupling, tt 27 C
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include csl.inc

.param vsupply = 1.2
.param vhigh   = {k * vsupply}
.param vlow    = 0.078
* csl_tap alone, one tap per 25 um of row
.param csized  = 0.023p
.temp 27

.include kick.inc

.end
