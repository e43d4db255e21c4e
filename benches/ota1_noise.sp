ota1 input-referred noise in its integrating load
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice
.include ota1_load.inc

vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 50
xbias vdd 0 vcmi1 vcmi2 ib1 ib1c ib2 bias
xdut vdd 0 inp inn outp outn xp xn cmg vcm ib1 ib1c ota1
xdac vdd 0 cmg xp xn t5 t0 t0 t0 t0 t0 t0 trimdac
xloadp outp 0 ota1_load
xloadn outn 0 ota1_load

* reset code
vt5 t5 0 {vdd}
vt0 t0 0 0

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

noise v(outp,outn) vac dec 20 10 10meg
setplot noise1
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
