ota1 cmrr at 100 khz at the trimmed code
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice
.include ota1_load.inc
.include ota1_dc.inc
.include ota1_search.inc

.control
echo code = $code
alter vdiff ac = 1
ac lin 1 100k 100k
let adm = mag(v(outp) - v(outn))
set adm = "$&adm"
setplot const
alter vdiff ac = 0
alter vcomm ac = 1
ac lin 1 100k 100k
let acm = mag(v(outp) - v(outn))
let cmrr_db = 20*log10($adm/acm)
echo cmrr_db = $&cmrr_db
.endc
.end
