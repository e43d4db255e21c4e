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
xdut vdd 0 inp inn outp outn xp xn cmg vcm ib1 ib1c cs csb cx cxb ota1
xdac vdd 0 cmg xp xn t5 t0 t0 t0 t0 t0 t0 trimdac
xloadp outp 0 ota1_load
xloadn outn 0 ota1_load

* reset code
vt5 t5 0 {vdd}
vt0 t0 0 0

* chopper, straight first
vcs cs 0 {vdd}
vcsb csb 0 0
vcx cx 0 0
vcxb cxb 0 {vdd}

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
let high = @vdd[dc]
set high = "$&high"
setplot const
let gain_db = 1000
let ugf_mhz = 1000
let pm_deg = 1000
let gain_swing_db = 1000
let ocm_err_mv = 0
set bode = bode

* the worst of the two chopper states
foreach state straight swapped
  alter vodm dc = 0
  op
  let ocm = 1000*((v(outp) + v(outn))/2 - v(vcmsrc))
  set ocm = "$&ocm"
  ac dec 40 10 1g
  let vd = v(outp) - v(outn)
  let gain = vdb(vd)
  let phase = 180/pi*cph(vd)
  wrdata {$bode}.txt gain phase
  meas ac dc_gain find gain at=10
  meas ac fu_hz when gain=0
  meas ac fu_deg find phase at=fu_hz
  let fu_mhz = fu_hz/1e6
  let margin = 180 + fu_deg
  set dc_gain = "$&dc_gain"
  set fu_mhz = "$&fu_mhz"
  set margin = "$&margin"

  * gain at the integrator's peak swing, +-0.41 v differential
  alter vodm dc = 0.41
  ac lin 1 10 10
  let swing = db(v(outp) - v(outn))
  set swing_pos = "$&swing"
  alter vodm dc = -0.41
  ac lin 1 10 10
  let swing = db(v(outp) - v(outn))
  set swing_neg = "$&swing"

  setplot const
  let swing = min($swing_pos, $swing_neg)
  echo gain_{$state}_db = $dc_gain
  echo ugf_{$state}_mhz = $fu_mhz
  echo pm_{$state}_deg = $margin
  echo gain_swing_{$state}_db = $&swing
  echo ocm_err_{$state}_mv = $ocm
  let gain_db = min(gain_db, $dc_gain)
  let ugf_mhz = min(ugf_mhz, $fu_mhz)
  let pm_deg = min(pm_deg, $margin)
  let gain_swing_db = min(gain_swing_db, swing)
  if abs($ocm) > abs(ocm_err_mv)
    let ocm_err_mv = $ocm
  end

  alter vcs dc = 0
  alter vcsb dc = $high
  alter vcx dc = $high
  alter vcxb dc = 0
  set bode = bode_swapped
end
echo gain_db = $&gain_db
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
echo gain_swing_db = $&gain_swing_db
echo ocm_err_mv = $&ocm_err_mv
.endc
.end
