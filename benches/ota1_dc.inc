* the ideal servo closes a unity differential loop at dc only, so v(inp) - v(inn) is the
* input offset in op and the ota is open loop in ac.
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xbias vdd 0 vcmi1 vcmi2 ib1 ib1c ib2 bias
xd2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdut vdd 0 inp inn outp outn xp xn cmg vcm ib1 ib1c cs csb cx cxb ota1
xdac vdd 0 cmg xp xn t5 t4 t3 t2 t1 t0 cal trimdac
xloadp outp 0 ota1_load
xloadn outn 0 ota1_load

* trim code, reset 100000
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal 0 0

* chopper straight, as in the trimmed mode
vcs cs 0 {vdd}
vcsb csb 0 0
vcx cx 0 0
vcxb cxb 0 {vdd}

* input drive and servo
vshift shift 0 0
vdiff drive 0 dc 0 ac 0
vcomm comm 0 dc 0 ac 0
eerr err 0 outp outn 1
rservo err hold 1meg
cservo hold 0 1
esp inpsrc 0 value={v(vcmi1) + v(shift) + v(comm) + v(drive)/2 - v(hold)/2}
esn innsrc 0 value={v(vcmi1) + v(shift) + v(comm) - v(drive)/2 + v(hold)/2}
rip inpsrc inp 1k
rin innsrc inn 1k
