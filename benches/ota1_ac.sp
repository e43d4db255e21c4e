ota1 open-loop gain into the integrating load
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/trimdac.spice
.include ota1_load.inc
.param dcm=0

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

* drive at vcmi1 + dcm; the servo sets the differential output to vodm below 1 hz
* and is open in the sweep
vshift shift 0 {dcm}
vac drive 0 dc 0 ac 1
vodm odm 0 0
eerr err 0 value={v(outp) - v(outn) - v(odm)}
rservo err hold 1meg
cservo hold 0 1
esp inpsrc 0 value={v(vcmi1) + v(shift) + v(drive)/2 - v(hold)/2}
esn innsrc 0 value={v(vcmi1) + v(shift) - v(drive)/2 + v(hold)/2}
rip inpsrc inp 1k
rin innsrc inn 1k

.control
save v(outp) v(outn) v(vcmsrc)
op
let ocm_err_mv = 1000*((v(outp) + v(outn))/2 - v(vcmsrc))
echo ocm_err_mv = $&ocm_err_mv
ac dec 40 10 1g
let vd = v(outp) - v(outn)
let gain = vdb(vd)
let phase = 180/pi*cph(vd)
wrdata bode.txt gain phase
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
meas ac phase_deg find phase at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg

* gain at the integrator's peak swing, +-0.41 v differential
alter vodm dc = 0.41
ac lin 1 10 10
let swing_pos = db(v(outp) - v(outn))
set swing_pos = "$&swing_pos"
alter vodm dc = -0.41
ac lin 1 10 10
let swing_neg = db(v(outp) - v(outn))
let gain_swing_db = $swing_pos
if swing_neg < gain_swing_db
  let gain_swing_db = swing_neg
end
echo gain_swing_db = $&gain_swing_db
.endc
.end
