.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/modulator.spice

.param tclk={1/fclk}
.param trel={32*tclk+5n}
.param tstart={trel+32*tclk}
.param clocks=289
.param tstop={trel+clocks*tclk}
.csparam tstop_cs={tstop}
.csparam tstart_cs={tstart}
.csparam vdd_cs={vdd}
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0

* supply, clock and reset: every pin ramps with the supply, reset is held for
* 32 clocks and released just after a rising edge
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clkpin 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clkpin clk 50
vrst rstpin 0 pwl(0 0 1u {vdd} {trel} {vdd} {trel+1n} 0)
rrst rstpin rsti 1k
vcal calpin 0 0
rcal calpin cal 1k

* input and reference through their source impedances
vip vippin 0 pwl(0 0 1u {vcm+share*(vrefp-vrefn)/2})
vin vinpin 0 pwl(0 0 1u {vcm-share*(vrefp-vrefn)/2})
rip vippin vip 1k
rin vinpin vin 1k
vrp vrppin 0 pwl(0 0 1u {vrefp})
vrn vrnpin 0 pwl(0 0 1u {vrefn})
vcm vcmpin 0 pwl(0 0 1u {vcm})
rrp vrppin vrefp 50
rrn vrnpin vrefn 50
rcm vcmpin vcm 50

* trim code pins
vt5 t5pin 0 pwl(0 0 1u {vdd*b5})
vt4 t4pin 0 pwl(0 0 1u {vdd*b4})
vt3 t3pin 0 pwl(0 0 1u {vdd*b3})
vt2 t2pin 0 pwl(0 0 1u {vdd*b2})
vt1 t1pin 0 pwl(0 0 1u {vdd*b1})
vt0 t0pin 0 pwl(0 0 1u {vdd*b0})
rt5 t5pin t5 1k
rt4 t4pin t4 1k
rt3 t3pin t3 1k
rt2 t2pin t2 1k
rt1 t1pin t1 1k
rt0 t0pin t0 1k

* dc trim rule on a copy of bias, ota1 and trimdac with shorted inputs and cal
* high; the copy is powered only at the operating point, so it is dead in the
* transient. the rows run without mismatch, so it has the offset of the modulator.
vfdd fvdd 0 pwl(0 {vdd} 1n 0)
vfcm fvcmpin 0 pwl(0 {vcm} 1n 0)
rfcm fvcmpin fvcm 50
xfbias fvdd 0 fvcmi1 fvcmi2 fib1 fib1c fib2 bias
xfload fib2 fib2 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rfip fvcmi1 finp 1k
rfin fvcmi1 finn 1k
xfota fvdd 0 finp finn fop fon fxp fxn fcmg fvcm fib1 fib1c ota1
xftrim fvdd 0 fcmg fxp fxn ft5 ft4 ft3 ft2 ft1 ft0 fcal trimdac
vft5 ft5 0 pwl(0 {vdd*b5} 1n 0)
vft4 ft4 0 pwl(0 {vdd*b4} 1n 0)
vft3 ft3 0 pwl(0 {vdd*b3} 1n 0)
vft2 ft2 0 pwl(0 {vdd*b2} 1n 0)
vft1 ft1 0 pwl(0 {vdd*b1} 1n 0)
vft0 ft0 0 pwl(0 {vdd*b0} 1n 0)
vfcal fcal 0 pwl(0 {vdd} 1n 0)

xdut vdd 0 clk vip vin vrefp vrefn vcm t5 t4 t3 t2 t1 t0 cal rsti bs modulator
cbs bs 0 20f

.save v(clkpin) v(rstpin) v(bs) i(vdd) v(fop) v(fon)
.control
* successive approximation on the sign of the output, bit 5 first
let code = 0
let weight = 32
foreach bit b5 b4 b3 b2 b1 b0
  alterparam $bit=1
  reset
  op
  if v(fop) lt v(fon)
    let code = code + weight
  else
    alterparam $bit=0
  end
  let weight = weight/2
end
reset
echo "trim_code = $&code"

tran 1n $&tstop_cs 0 5n uic
meas tran idd_avg avg i(vdd) from=$&tstart_cs to=$&tstop_cs
let power = -idd_avg*vdd_cs*1e6
echo "power_uw = $&power"
set wr_singlescale
wrdata bs.txt v(clkpin) v(rstpin) v(bs)
.endc
