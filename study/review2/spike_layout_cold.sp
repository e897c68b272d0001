spike_layout_cold: extracted x1 supply current spike at rated load and fan-out one, ss 1.08 V -40 C
* ------------------------------------------------------------------------------
* spike_layout_cold.sp    extracted x1 supply spike, ss -40 C
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_ss
.include layout.inc

.param vsupply = 1.08
.param vhigh   = {k * vsupply}
.param vlow    = 0.078
.temp -40

.include spike.inc

.end
