ota1 common-mode loop gain in both clock phases
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice

* the cmfb integral path puts its hold node in a high-gain loop. at ff, 1.32 v, 0 c with wcs
* passives gmin and source stepping then fail to find the operating point, and 1e13 ohm on
* every node lets it converge
.option rshunt=1e13

* every ota below holds its chopper straight (CS and CXB high)

vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
vrefp vrpsrc 0 {vrefp}
vrefn vrnsrc 0 {vrefn}

* first integrator at the reset code with floating summing nodes. the phase wiring is ideal:
* rs1 puts cs1 on the summing node in p2 and rv1 holds it at vcmi1 in p1.
* the loop is broken at the first-stage outputs, where the cmfb and input-pair currents join.
* open=1 holds cmg and the gates with 1 f and lets ci1 drive a capacitor equal to the gate
* capacitance that gate_probe measures; the loop gain is z(open)/z(closed) - 1 seen from XP, XN.
* late_p1_db and late_p2_db are the largest loop gains from three times the crossover up.
.subckt cm_loop vdd vss vcmsrc vrpsrc vrnsrc xp xn open=0
xbias vdd vss vcmi1 vcmi2 ib1 ib1c ib2 bias
xd2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rcm vcmsrc vcm 50
xdut vdd vss gp gn outp outn xp xn cmg vcm ib1 ib1c vdd vss vss vdd ota1
xdac vdd vss cmg xp xn vdd vss vss vss vss vss vss trimdac

xci1p outp sn cap_cmim w=51.6u l=51.6u
xci1n outn sp cap_cmim w=51.6u l=51.6u
rjp sp gp {open ? 1e12 : 0.001}
rjn sn gn {open ? 1e12 : 0.001}
cdp sp vss {open ? 1p : 1e-18}
cdn sn vss {open ? 1p : 1e-18}
xcs1p sp1 rp cap_cmim w=25.8u l=25.8u
xcs1n sn1 rn cap_cmim w=25.8u l=25.8u
rrp vrpsrc rp 50
rrn vrnsrc rn 50
rs1p sp sp1 1e12
rs1n sn sn1 1e12
rv1p sp1 vcmi1 0.001
rv1n sn1 vcmi1 0.001
xcs2p outp c2p cap_cmim w=16.3u l=16.3u
xcs2n outn c2n cap_cmim w=16.3u l=16.3u
rs2p c2p vss 0.001
rs2n c2n vss 0.001
cwirep outp vss 50f
cwiren outn vss 50f

* dc of the floating summing nodes, a fixture. the gates also take the differential output
* back at dc, so that the differential mode has an operating point of its own
rdcp sp vcmi1 1e8
rdcn sn vcmi1 1e8
rdgp gp dcp 1e8
rdgn gn dcn 1e8
edcp dcp vss value={v(vcmi1) - (v(outp) - v(outn))/2}
edcn dcn vss value={v(vcmi1) + (v(outp) - v(outn))/2}

iinp vss xp dc 0 ac 1
iinn vss xn dc 0 ac 1
chc cmg hc 1
chp gp hg 1
chn gn hg 1
rhc hc vss {open ? 0.001 : 1e12}
rhg hg vss {open ? 0.001 : 1e12}
.ends cm_loop

* gate capacitance of the ota, gates driven together at vcmi1
.subckt gate_probe vdd vss vcmsrc outp
xbias vdd vss vcmi1 vcmi2 ib1 ib1c ib2 bias
xd2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rcm vcmsrc vcm 50
ebuf gsrc vss vcmi1 vss 1
vg gsrc g dc 0 ac 1
xdut vdd vss g g outp outn xp xn cmg vcm ib1 ib1c vdd vss vss vdd ota1
xdac vdd vss cmg xp xn vdd vss vss vss vss vss vss trimdac
xcs2p outp vss cap_cmim w=16.3u l=16.3u
xcs2n outn vss cap_cmim w=16.3u l=16.3u
cwirep outp vss 50f
cwiren outn vss 50f
.ends gate_probe

* static common-mode return through ci1 in p1, gates driven together at vcmi1 plus ofs.
* with floating summing nodes the loop gives back ci1/(ci1+cgate) of every output step,
* so p1_return at or above 1 latches the summing nodes, which the ac loop above cannot see.
.subckt cm_return vdd vss vcmsrc ofs outp outn
xbias vdd vss vcmi1 vcmi2 ib1 ib1c ib2 bias
xd2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rcm vcmsrc vcm 50
ebuf gbuf vss vcmi1 vss 1
eofs g gbuf ofs vss 1
xdut vdd vss g g outp outn xp xn cmg vcm ib1 ib1c vdd vss vss vdd ota1
xdac vdd vss cmg xp xn vdd vss vss vss vss vss vss trimdac
.ends cm_return

* integrating capacitor alone, for the p1 divider
.subckt ci_probe vss drive
xci drive vss cap_cmim w=51.6u l=51.6u
.ends ci_probe

xa vdd 0 vcmsrc vrpsrc vrnsrc xap xan cm_loop open=0
xb vdd 0 vcmsrc vrpsrc vrnsrc xbp xbn cm_loop open=1
xc vdd 0 vcmsrc ocp gate_probe
xd vdd 0 vcmsrc ofs rop ron cm_return
xe 0 cidrv ci_probe
vofs ofs 0 dc 0
vci cidrv 0 dc 0 ac 1

.control
save xap xan xbp xbn v.xc.vg#branch vci#branch rop ron
let phase = 1
let pm_worst = 180
ac lin 1 1meg 1meg
let cgate = imag(i(v.xc.vg))/(2*pi*1e6)/2
let ci1 = -imag(i(vci))/(2*pi*1e6)
let divider = ci1/(ci1 + cgate)
set divider = "$&divider"
alter c.xb.cdp = cgate
alter c.xb.cdn = cgate
while phase <= 2
  if phase = 2
    alter r.xa.rs1p = 0.001
    alter r.xa.rs1n = 0.001
    alter r.xa.rv1p = 1e8
    alter r.xa.rv1n = 1e8
    alter r.xa.rs2p = 1e12
    alter r.xa.rs2n = 1e12
    alter r.xb.rs1p = 0.001
    alter r.xb.rs1n = 0.001
    alter r.xb.rv1p = 1e8
    alter r.xb.rv1n = 1e8
    alter r.xb.rs2p = 1e12
    alter r.xb.rs2n = 1e12
  end
  ac dec 40 10k 1g
  let loop = (v(xbp) + v(xbn))/(v(xap) + v(xan)) - 1
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  if phase = 1
    meas ac cross1_hz when loop_db=0
    meas ac cross1_deg find loop_deg at=cross1_hz
    let pm = 180 + cross1_deg
    let from_hz = 3*cross1_hz
    meas ac late_p1_db max loop_db from=$&from_hz to=1e9
    echo pm_p1_deg = $&pm
  else
    meas ac cross2_hz when loop_db=0
    meas ac cross2_deg find loop_deg at=cross2_hz
    let pm = 180 + cross2_deg
    let from_hz = 3*cross2_hz
    meas ac late_p2_db max loop_db from=$&from_hz to=1e9
    echo pm_p2_deg = $&pm
  end
  if pm < pm_worst
    let pm_worst = pm
  end
  let phase = phase + 1
end
echo pm_deg = $&pm_worst

* output common mode against gate common mode around vcmi1. p1_latch_mv is the
* lowest gate offset at which the return reaches 1, 200 if none below +200 mV.
dc vofs -0.15 0.2 0.005
let ocm = (v(rop) + v(ron))/2
let ret = $divider*deriv(ocm)
meas dc p1_return find ret at=0
let latch = 200
let i = length(ret) - 1
while i >= 0
  if ret[i] ge 1
    let latch = -150 + 5*i
  end
  let i = i - 1
end
echo p1_latch_mv = $&latch
.endc
.end
