ota1 trimmed offset drift, trimmed at 27 c
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice
.include ota1_load.inc
.include ota1_dc.inc

.control
option temp=27
.endc
.include ota1_search.inc

.control
echo code = $code
option temp=0
op
let vos = v(inp) - v(inn)
set vos_cold = "$&vos"
setplot const
option temp=105
op
let drift_uv_per_c = 1e6*(v(inp) - v(inn) - $vos_cold)/105
echo drift_uv_per_c = $&drift_uv_per_c
.endc
.end
