.subckt bias VDD VSS VCMI1 VCMI2 IB1 IB1C IB2

* constant-gm core
xp1 vbn vbp VDD VDD sg13_lv_pmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ long l, low leakage
xp2 vbp vbp VDD VDD sg13_lv_pmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xn1 vbn vbn VSS VSS sg13_lv_nmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ low current density
xn2a ncas vbn ns VSS sg13_lv_nmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ k = 4
xn2b ncas vbn ns VSS sg13_lv_nmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xn2c ncas vbn ns VSS sg13_lv_nmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xn2d ncas vbn ns VSS sg13_lv_nmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* xnc holds the drains of xn2 near that of xn1, for supply rejection
xnc vbp nd ncas VSS sg13_lv_nmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
xr1a ns nr VSS rppd w=1u l=64u $ sets core current
xr1b nr VSS VSS rppd w=1u l=64u
cwbp vbp VSS 10f $ wire

* start-up
* once the core runs, xs2 holds su near VSS and xs1 is off; the long pull-up
* stack then draws about 0.1 uA
xs3a su vbn s3a VDD sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long stack, tiny current
xs3b s3a vbn s3b VDD sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3c s3b vbn s3c VDD sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3d s3c vbn VDD VDD sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2 su vbn VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs1 vbp su vbn VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ injects into vbn

* gate-source voltage over rppd
* this current falls slightly with temperature and flattens the output currents
xq1 nd vbp VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqa nd ng VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ctat gate-source
xqb vbc nd ng VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrca ng nrc VSS rppd w=0.5u l=160u $ sets ctat current
xrcb nrc VSS VSS rppd w=0.5u l=160u
xq2 vbc vbc VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwbc vbc VSS 10f $ wire

* outputs, about 1.4 uA from the core and 3.6 uA from the gate-source branch
xo1 IB1 vbp VDD VDD sg13_lv_pmos w=2.8u l=4u ad=0.952p as=0.952p pd=6.28u ps=6.28u $ l = 4 um, no cascode needed
xo1c IB1 vbc VDD VDD sg13_lv_pmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xo2 IB1C vbp VDD VDD sg13_lv_pmos w=2.8u l=4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
xo2c IB1C vbc VDD VDD sg13_lv_pmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xo3 IB2 vbp VDD VDD sg13_lv_pmos w=2.8u l=4u ad=0.952p as=0.952p pd=6.28u ps=6.28u
xo3c IB2 vbc VDD VDD sg13_lv_pmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* vcmi1
xo4 VCMI1 vbp VDD VDD sg13_lv_pmos w=8.2u l=4u ng=4 ad=1.394p as=2.091p pd=8.92u ps=13.38u
xm1 VCMI1 VCMI1 VSS VSS sg13_lv_nmos w=5u l=4u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ vcmi1 replica
xc1 VCMI1 VSS cap_cmim w=36u l=36u $ about 2 pF decoupling

* vcmi2, ota2 input device plus tail headroom
xo5 VCMI2 vbp VDD VDD sg13_lv_pmos w=1.4u l=4u ad=0.476p as=0.476p pd=3.48u ps=3.48u
xo5c VCMI2 vbc VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 VCMI2 VCMI2 ns2 VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ vcmi2 replica
xr2a ns2 nr2 VSS rppd w=0.5u l=85u $ about 0.2 V tail headroom
xr2b nr2 VSS VSS rppd w=0.5u l=85u
.ends bias
