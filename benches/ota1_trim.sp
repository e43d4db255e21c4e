ota1 offset after the dc trim search
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice
.include ota1_load.inc
.include ota1_dc.inc
.include ota1_search.inc

.control
op
let offset_mv = 1000*(v(inp) - v(inn))
echo offset_mv = $&offset_mv
setplot const
let offset_untrimmed_mv = 1000*$vos_reset
echo offset_untrimmed_mv = $&offset_untrimmed_mv
echo code = $code

* the summing-node common mode moves against the modulator input common mode
alter vshift dc = 0.02
op
let offset_cm_lo_mv = 1000*(v(inp) - v(inn))
echo offset_cm_lo_mv = $&offset_cm_lo_mv
setplot const
alter vshift dc = -0.02
op
let offset_cm_hi_mv = 1000*(v(inp) - v(inn))
echo offset_cm_hi_mv = $&offset_cm_hi_mv
.endc
.end
