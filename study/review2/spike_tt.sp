spike_tt: x1 supply current spike at rated load and fan-out one, tt 1.2 V 27 C
* ------------------------------------------------------------------------------
* spike_tt.sp    x1 supply spike, tt 27 C
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include csl.inc

.param vsupply = 1.2
.param vhigh   = {k * vsupply}
.param vlow    = 0.078
.temp 27

.include spike.inc

.end
