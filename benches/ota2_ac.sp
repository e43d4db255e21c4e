ota2 open-loop gain into the second integrator load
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

* differential drive at vcmi2
vip inpsrc vcmi2 dc 0 ac 0.5
vin innsrc vcmi2 dc 0 ac 0.5 180
rip inpsrc inp 1k
rin innsrc inn 1k

* load per output: ci2 in series with cs2a and cs2b, comparator, cg and wire
xci2p outp sump cap_cmim w=23.04u l=23.04u
xcs2ap sump 0 cap_cmim w=16.28u l=16.28u
xcs2bp sump 0 cap_cmim w=11.49u l=11.49u
xcgp outp 0 cap_cmim w=2.08u l=2.08u
ccmpp outp 0 5f
cwirep outp 0 30f
xci2n outn sumn cap_cmim w=23.04u l=23.04u
xcs2an sumn 0 cap_cmim w=16.28u l=16.28u
xcs2bn sumn 0 cap_cmim w=11.49u l=11.49u
xcgn outn 0 cap_cmim w=2.08u l=2.08u
ccmpn outn 0 5f
cwiren outn 0 30f

* dc path for the floating plates, a fixture
rdcp sump 0 1g
rdcn sumn 0 1g

.control
save v(outp) v(outn)
ac dec 40 10 1g
let vd = v(outp) - v(outn)
let gain = vdb(vd)
let phase = 180/pi*cph(vd)
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
meas ac phase_deg find phase at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
.endc
.end
