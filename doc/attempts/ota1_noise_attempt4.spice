* ota1 noise repair, attempt 4, kept as a record (not used by any bench); see the design notes, First OTA noise
.subckt ota1 VDD VSS INP INN OUTP OUTN XP XN CMG VCM IB IBC w1=48u l1=3u ng1=8 wcas=20u lcas=0.5u w3=16u l3=2u wr=1u lr=24u k=1.3 wc=40u lz=14u wm=12u lm=4u

* tail-less input pair, cascoded to the first-stage outputs
xm1p dp INP VSS VSS sg13_lv_nmos w={w1} l={l1} ng={ng1}
xm1n dn INN VSS VSS sg13_lv_nmos w={w1} l={l1} ng={ng1}
xm1pc XP IBC dp VSS sg13_lv_nmos w={wcas} l={lcas}
xm1nc XN IBC dn VSS sg13_lv_nmos w={wcas} l={lcas}

* common-mode replica into the cmg diode, sinks return the common-mode current
xm2p dr INP VSS VSS sg13_lv_nmos w={w1/2} l={l1} ng={ng1/2}
xm2n dr INN VSS VSS sg13_lv_nmos w={w1/2} l={l1} ng={ng1/2}
xm2c CMG IBC dr VSS sg13_lv_nmos w={wcas} l={lcas}
xm3 CMG CMG s3 VDD sg13_lv_pmos w={w3} l={l3}
xm4p XP CMG s4p VDD sg13_lv_pmos w={w3*k} l={l3}
xm4n XN CMG s4n VDD sg13_lv_pmos w={w3*k} l={l3}
xrs3 VDD s3 VDD rppd w={wr} l={lr}
xrs4p VDD s4p VDD rppd w={wr*k} l={lr}
xrs4n VDD s4n VDD rppd w={wr*k} l={lr}

* output stage
xm5p OUTP XP VDD VDD sg13_lv_pmos w=30u l=1u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u
xm5n OUTN XN VDD VDD sg13_lv_pmos w=30u l=1u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u
xm6p OUTP IBC cp VSS sg13_lv_nmos w=20u l=1u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u
xm6n OUTN IBC cn VSS sg13_lv_nmos w=20u l=1u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u
xm7p cp IB VSS VSS sg13_lv_nmos w=20u l=2u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u
xm7n cn IB VSS VSS sg13_lv_nmos w=20u l=2u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u
xm8 IB IB VSS VSS sg13_lv_nmos w=2.5u l=2u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xm9 IBC IBC VSS VSS sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* miller compensation
xrzp XP zp VSS rppd w=1u l={lz}
xrzn XN zn VSS rppd w=1u l={lz}
xccp zp OUTP cap_cmim w={wc} l={wc}
xccn zn OUTN cap_cmim w={wc} l={wc}

* current-compared cmfb into cmg
xr1p OUTP sense VSS rppd w=0.5u l=1000u
xr1n OUTN sense VSS rppd w=0.5u l=1000u
xcsp OUTP sense cap_cmim w=14.14u l=14.14u
xcsn OUTN sense cap_cmim w=14.14u l=14.14u
xr2p VCM ref VSS rppd w=0.5u l=1000u
xr2n VCM ref VSS rppd w=0.5u l=1000u
xm10 sense sense VSS VSS sg13_lv_nmos w=2u l={lm}
xm11 ref ref VSS VSS sg13_lv_nmos w=2u l={lm}
xm12 CMG sense VSS VSS sg13_lv_nmos w={wm} l={lm}
xm13 flip ref VSS VSS sg13_lv_nmos w={wm} l={lm}
xm14 flip flip VDD VDD sg13_lv_pmos w=3u l=2u
xm15 CMG flip VDD VDD sg13_lv_pmos w=3u l=2u
.ends ota1

.subckt trimdac VDD VSS CMG XP XN T5 T4 T3 T2 T1 T0 CAL nu=17

* unit current from the pair common mode
xm1 nref CMG sref VDD sg13_lv_pmos w=1.6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ one finger of the cmg diode
xrs VDD sref VDD rppd w=0.5u l=120u $ ten times its degeneration
xm2 nref nref VSS VSS sg13_lv_nmos w={nu*0.5u} l=10u ng={nu} ad=2.38p as=2.55p pd=23.52u ps=25.2u $ units

* binary cells, a set bit sinks from XP
xm5s d5 nref VSS VSS sg13_lv_nmos w=16u l=10u ng=32 ad=2.72p as=2.89p pd=26.88u ps=28.56u $ 32 unit fingers
xm5p XP T5 d5 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ switch sized to its cell
xm5n XN t5b d5 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm5p
xm4s d4 nref VSS VSS sg13_lv_nmos w=8u l=10u ng=16 ad=1.36p as=1.53p pd=13.44u ps=15.12u $ 16 unit fingers
xm4p XP T4 d4 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch sized to its cell
xm4n XN t4b d4 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xm4p
xm3s d3 nref VSS VSS sg13_lv_nmos w=4u l=10u ng=8 ad=0.68p as=0.85p pd=6.72u ps=8.4u $ 8 unit fingers
xm3p XP T3 d3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum switch
xm3n XN t3b d3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xm3p
xm2s d2 nref VSS VSS sg13_lv_nmos w=2u l=10u ng=4 ad=0.34p as=0.51p pd=3.36u ps=5.04u $ 4 unit fingers
xm2p XP T2 d2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum switch
xm2n XN t2b d2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xm2p
xm1s d1 nref VSS VSS sg13_lv_nmos w=1u l=10u ng=2 ad=0.17p as=0.34p pd=1.68u ps=3.36u $ 2 unit fingers
xm1p XP T1 d1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum switch
xm1n XN t1b d1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xm1p
xm0s d0 nref VSS VSS sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one unit
xm0p XP T0 d0 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum switch
xm0n XN t0b d0 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches xm0p

* balancing unit, zero correction at 100000
xmbs dbal nref VSS VSS sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one unit
xmbn XN VDD dbal VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum switch

* half step while CAL is high. it sinks from XN and raises the offset by half a step,
* so the keep-while-positive search rounds to the nearest code instead of truncating
xmcs dcal nref VSS VSS sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one unit
xmcn XN CAL dcal VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum switch
xmcd VDD calb dcal VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum switch

* complements
xit5p t5b T5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
xit5n t5b T5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter
xit4p t4b T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
xit4n t4b T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter
xit3p t3b T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
xit3n t3b T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter
xit2p t2b T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
xit2n t2b T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter
xit1p t1b T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
xit1n t1b T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter
xit0p t0b T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
xit0n t0b T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter
xicalp calb CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
xicaln calb CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter

* wire
cwnref nref VSS 20f
.ends trimdac

.subckt bias VDD VSS VCMI1 VCMI2 IB1 IB1C IB2 wrep=9.7u lrep=3u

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
xm1 VCMI1 VCMI1 VSS VSS sg13_lv_nmos w={wrep} l={lrep} ad=1.7p as=1.7p pd=10.68u ps=10.68u $ vcmi1 replica
xc1 VCMI1 VSS cap_cmim w=36u l=36u $ about 2 pF decoupling

* vcmi2, ota2 input device plus tail headroom
xo5 VCMI2 vbp VDD VDD sg13_lv_pmos w=1.4u l=4u ad=0.476p as=0.476p pd=3.48u ps=3.48u
xo5c VCMI2 vbc VDD VDD sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 VCMI2 VCMI2 ns2 VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ vcmi2 replica
xr2a ns2 nr2 VSS rppd w=0.5u l=85u $ about 0.2 V tail headroom
xr2b nr2 VSS VSS rppd w=0.5u l=85u
.ends bias
