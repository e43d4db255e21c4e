ota1 input-referred noise in its integrating load
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice
.include ota1_load.inc

vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xbias vdd 0 vcmi1 vcmi2 ib1 ib1c ib2 bias
xdut vdd 0 inp inn outp outn xp xn cmg vcm ib1 ib1c cs csb cx cxb ota1
xdac vdd 0 cmg xp xn t5 t0 t0 t0 t0 t0 t0 trimdac
xloadp outp 0 ota1_load
xloadn outn 0 ota1_load

* reset code
vt5 t5 0 {vdd}
vt0 t0 0 0

* chopper straight, as in the trimmed mode
vcs cs 0 {vdd}
vcsb csb 0 0
vcx cx 0 0
vcxb cxb 0 {vdd}

* ota2 bias input
xd2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* servo and source resistors are fixtures, so they are kept silent
vac drive 0 dc 0 ac 1
eerr err 0 outp outn 1
rservo err hold 1meg noisy=0
cservo hold 0 1
esp inpsrc 0 value={v(vcmi1) + v(drive)/2 - v(hold)/2}
esn innsrc 0 value={v(vcmi1) - v(drive)/2 + v(hold)/2}
rip inpsrc inp 1k noisy=0
rin innsrc inn 1k noisy=0

* switch resistances, from a second ota with both chopper phases closed. each gate then sits
* midway between the two inputs, so the differential input current flows through the input
* switches alone. in the same way a differential current into XP and XN flows through the
* output switches, and the output stage's gates stay still
rcmb vcmsrc vcmb 50
xbiasb vdd 0 vcmi1b vcmi2b ib1b ib1cb ib2b bias
xd2b ib2b ib2b 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xprobe vdd 0 pinp pinn poutp poutn pxp pxn pcmg vcmb ib1b ib1cb vdd 0 vdd 0 ota1
xdacb vdd 0 pcmg pxp pxn t5 t0 t0 t0 t0 t0 t0 trimdac
epdc pdc 0 vcmi1b 0 1
vpp pinp pdc dc 0 ac 0.5
vpn pinn pdc dc 0 ac 0.5 180
ipxp 0 pxp dc 0 ac 0
ipxn pxn 0 dc 0 ac 0

* ci1 and cs1 alone, for the feedback factor at this corner
xci1 ci1drv 0 cap_cmim w=51.6u l=51.6u
xcs1 cs1drv 0 cap_cmim w=25.8u l=25.8u
vci1 ci1drv 0 dc 0 ac 1
vcs1 cs1drv 0 dc 0 ac 1

.control
ac dec 40 10 1g
let vd = v(outp) - v(outn)
let gain = vdb(vd)
let iin = imag((v(inpsrc) - v(inp))/1000)
meas ac ugf_hz when gain=0
meas ac iin_1m find iin at=1e6
let ici1 = -imag(vci1#branch)
let ics1 = -imag(vcs1#branch)
meas ac ici1_1m find ici1 at=1e6
meas ac ics1_1m find ics1 at=1e6

* differential drive of 1 V puts 0.5 V on each gate
let cin_pf = 1e12*iin_1m/(2*pi*1e6*0.5)
let ci1_pf = 1e12*ici1_1m/(2*pi*1e6)
let cs1_pf = 1e12*ics1_1m/(2*pi*1e6)
echo cin_pf = $&cin_pf
echo ci1_pf = $&ci1_pf
echo cs1_pf = $&cs1_pf

* capacitance at the pair's gates behind the chopper, from the current through the closed
* switch into gatep, and the p1 feedback factor with it
let gswitch = -real(vpp#branch)
let cgate = gswitch*imag(v(inp)/v(xdut.gatep))/(2*pi*frequency)
meas ac gswitch_1m find gswitch at=1e6
meas ac cgate_1m find cgate at=1e6
let ron_in_ohm = 1/gswitch_1m
let cgate_pf = 1e12*cgate_1m
let beta_p1 = ci1_pf/(ci1_pf + cgate_pf)
echo ron_in_ohm = $&ron_in_ohm
echo cgate_pf = $&cgate_pf
echo beta_p1 = $&beta_p1

noise v(outp,outn) vac dec 20 10 10meg
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum

alter vpp ac = 0
alter vpn ac = 0
alter ipxp ac = 0.5
alter ipxn ac = 0.5
ac lin 1 1meg 1meg
let ron_out_ohm = 2*real(v(pxp) - v(pxn))
echo ron_out_ohm = $&ron_out_ohm
.endc
.end
