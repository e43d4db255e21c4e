.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/modulator.spice

.param tclk={1/fclk}
.param trel={32*tclk+5n}
.param tstart={trel+32*tclk}
.param tchop={trel-5n+32*tclk+2n}
.param tstop={trel+clocks*tclk}
.param tstep={trel+step*tclk}
.csparam tstop_cs={tstop}
.csparam tstart_cs={tstart}
.csparam vdd_cs={vdd}

* supply, clock and reset: every pin ramps with the supply, reset is held for
* 32 clocks and released just after a rising edge
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clkpin 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clkpin clk 50
vrst rstpin 0 pwl(0 0 1u {vdd} {trel} {vdd} {trel+1n} 0)
rrst rstpin rsti 1k
vcal calpin 0 0
rcal calpin cal 1k

* chop level as the logic drives it in the conversion mode: low for the first
* 32 clocks after the release, then toggled every 32 clocks, 2 ns after a
* rising edge. in the trimmed mode the source stays low and its edges are put
* past the end of the run, because their breakpoints beside the clock edges
* only add steps there.
vchop choppin 0 pulse(0 {vdd*chop} {tchop+(1-chop)*tstop} 1n 1n {32*tclk-1n} {64*tclk})
rchop choppin chop 1k

* input and reference through their source impedances. the input starts at
* first and steps to share 5 ns after the rising edge that ends clock step, a
* step past the end of the run in the dc runs
vip vippin 0 pwl(0 0 1u {vcm+first*(vrefp-vrefn)/2} {tstep} {vcm+first*(vrefp-vrefn)/2} {tstep+1n} {vcm+share*(vrefp-vrefn)/2})
vin vinpin 0 pwl(0 0 1u {vcm-first*(vrefp-vrefn)/2} {tstep} {vcm-first*(vrefp-vrefn)/2} {tstep+1n} {vcm-share*(vrefp-vrefn)/2})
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

xdut vdd 0 clk vip vin vrefp vrefn vcm t5 t4 t3 t2 t1 t0 cal rsti chop bs modulator
cbs bs 0 20f

* pin and wiring capacitance of the logic's outputs at the macro. without it the
* clock's 50 ohm and the 1 kohm pins met a few femtofarads of gates alone, and the
* transient stopped on a time step too small just after a rising clock edge
cclk clk 0 50f
crsti rsti 0 50f
ccal cal 0 50f
cchop chop 0 50f
ct5 t5 0 50f
ct4 t4 0 50f
ct3 t3 0 50f
ct2 t2 0 50f
ct1 t1 0 50f
ct0 t0 0 50f

.save v(clkpin) v(rstpin) v(bs) i(vdd)

.tran 1n {tstop} 0 5n uic

* the transient keeps the project's reltol of 1e-4 and ngspice's chgtol of
* 1e-14 throughout. reltol 3e-4 stops on a time step too small at ff_hot, and
* with the choppers chgtol 5e-14 after the release stops now and then just after
* a clock edge, so a run at either would have to be repeated.
.control
run
meas tran idd_avg avg i(vdd) from=$&tstart_cs to=$&tstop_cs
let power = -idd_avg*vdd_cs*1e6
echo "power_uw = $&power"
set wr_singlescale
wrdata bs.txt v(clkpin) v(rstpin) v(bs)
.endc
