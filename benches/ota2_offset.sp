ota2 input offset, dc servo around the open-loop ota
.include ../circuits/bias.spice
.include ../circuits/ota2.spice

vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xbias vdd 0 vcmi1 vcmi2 ib1 ib1c ib2 bias
xdut vdd 0 inp inn outp outn vcm ib2 ota2

* ota1 bias inputs
xd1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2 ib1c ib1c 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* the servo nulls the differential output at dc
eerr err 0 outp outn 1
rservo err hold 1meg
cservo hold 0 1
esp inpsrc 0 value={v(vcmi2) - v(hold)/2}
esn innsrc 0 value={v(vcmi2) + v(hold)/2}
rip inpsrc inp 1k
rin innsrc inn 1k

.control
op
let offset2_mv = 1000*(v(inp) - v(inn))
echo offset2_mv = $&offset2_mv
.endc
.end
