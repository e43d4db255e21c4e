bias start-up after a supply ramp
.param tramp=1e-8
.csparam tstop={tramp+20u}
.csparam ramp={tramp}
.include ../circuits/bias.spice

vdd vdd 0 pwl(0 0 {tramp} {vdd})
xbias vdd 0 vcmi1 vcmi2 ib1 ib1c ib2 bias

* consumer diodes
vib1 ib1 d1 0
vib1c ib1c d2 0
vib2 ib2 d3 0
xd1 d1 d1 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2 d2 d2 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd3 d3 d3 0 0 sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sampling plates on vcmi1 and the second integrator inputs
cs1 vcmi1 0 50f
cs2 vcmi2 0 50f

.control
save i(vib1) i(vib1c) i(vib2) v(vcmi1) v(vcmi2) i(vdd)
tran 2n $&tstop 0 20n
let npts = length(time)
let last = npts - 1

* settling: last sample outside 5 % of the final value
let ib = i(vib1)
let vc = v(vcmi1)
let bad = (abs(ib - ib[last]) gt 0.05*abs(ib[last])) or (abs(vc - vc[last]) gt 0.05*abs(vc[last]))
let k = last
while k gt 0
  if bad[k] gt 0
    break
  end
  let k = k - 1
end
let tsettle = time[k] - ramp
if tsettle lt 0
  let tsettle = 0
end
let settle = tsettle*1e6
let ib1_ua = i(vib1)[last]*1e6
let ib1c_ua = i(vib1c)[last]*1e6
let ib2_ua = i(vib2)[last]*1e6
let vcmi1_v = v(vcmi1)[last]
let vcmi2_v = v(vcmi2)[last]
let idd_ua = -i(vdd)[last]*1e6
echo settle_us = $&settle
echo ib1_ua = $&ib1_ua
echo ib1c_ua = $&ib1c_ua
echo ib2_ua = $&ib2_ua
echo vcmi1_v = $&vcmi1_v
echo vcmi2_v = $&vcmi2_v
echo idd_ua = $&idd_ua
.endc
.end
