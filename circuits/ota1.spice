.subckt ota1 VDD VSS INP INN OUTP OUTN XP XN CMG VCM IB IBC CS CSB CX CXB

* tail-less input pair, drains straight to the first-stage outputs
xm1p XP gatep VSS VSS sg13_lv_nmos w=25u l=4u ng=4 ad=4.25p as=6.375p pd=26.36u ps=39.54u $ 100 um2, gm/id near 12
xm1n XN gaten VSS VSS sg13_lv_nmos w=25u l=4u ng=4 ad=4.25p as=6.375p pd=26.36u ps=39.54u $ matches xm1p

* common-mode replica into the cmg diode, sinks return the common-mode current
xm2p CMG INP VSS VSS sg13_lv_nmos w=12.5u l=4u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u $ half of xm1p
xm2n CMG INN VSS VSS sg13_lv_nmos w=12.5u l=4u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u $ half of xm1n
xm3 CMG CMG VDD VDD sg13_lv_pmos w=15u l=1.5u ad=5.1p as=5.1p pd=30.68u ps=30.68u $ low density, cmg near xp
xm4p XP CMG VDD VDD sg13_lv_pmos w=19.5u l=1.5u ad=6.63p as=6.63p pd=39.68u ps=39.68u $ 1.3 x xm3, adds the dac share
xm4n XN CMG VDD VDD sg13_lv_pmos w=19.5u l=1.5u ad=6.63p as=6.63p pd=39.68u ps=39.68u $ matches xm4p

* output stage
xm5p OUTP drivep VDD VDD sg13_lv_pmos w=30u l=0.9u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ 40 ua for the second pole, short for less gate capacitance beside the chopper
xm5n OUTN driven VDD VDD sg13_lv_pmos w=30u l=0.9u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ matches xm5p
xm6p OUTP IBC cp VSS sg13_lv_nmos w=20u l=1u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ cascode for output gain
xm6n OUTN IBC cn VSS sg13_lv_nmos w=20u l=1u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ matches xm6p
xm7p cp IB VSS VSS sg13_lv_nmos w=20u l=2u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ 8 x ib, low vdsat
xm7n cn IB VSS VSS sg13_lv_nmos w=20u l=2u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ matches xm7p
xm8 IB IB VSS VSS sg13_lv_nmos w=2.5u l=2u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ ib diode
xm9 IBC IBC VSS VSS sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode gate, two overdrives

* miller compensation
xrzp drivep zp VSS rppd w=1u l=22u $ zero near the ugf
xrzn driven zn VSS rppd w=1u l=22u $ matches xrzp
xccp zp OUTP cap_cmim w=36.4u l=36.4u $ 2 pf, sets sampled noise
xccn zn OUTN cap_cmim w=36.4u l=36.4u $ matches xccp

* current-compared cmfb, the error current joins the replica current at CMG
xr1p OUTP average VSS rppd w=0.5u l=1000u $ 2000 squares, about 508 kohm, drawn as eight 125 um segments
xr1n OUTN average VSS rppd w=0.5u l=1000u $ matches xr1p
xr3 average sense VSS rppd w=0.5u l=500u $ 254 kohm, puts the tap halfway between the output average and the diode
xcsp OUTP sense cap_cmim w=14.14u l=14.14u $ 0.3 pf, lead zero near 0.5 mhz for cmfb phase
xcsn OUTN sense cap_cmim w=14.14u l=14.14u $ matches xcsp
xr2p VCM midpoint VSS rppd w=0.5u l=1000u $ reference pair
xr2n VCM midpoint VSS rppd w=0.5u l=1000u $ matches xr2p
xr4 midpoint ref VSS rppd w=0.5u l=500u $ matches xr3
xm10 sense sense VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sense diode
xm11 ref ref VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm10
xm12 CMG sense VSS VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ about 6.6 x of the halved sense current, keeps the proportional gain
xm13 flip ref VSS VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches xm12
xm14 flip flip VDD VDD sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ reference flip
xm15 CMG flip VDD VDD sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xm14

* integral path, nulls the static error current at CMG
* the pair compares the taps, where a pair offset returns about 1.7 times at the output
* against 5 times at the diodes
xm20 load average tail VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 16 um2, sets the offset left at the output
xm21 hold midpoint tail VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xm20
xm22 tail flip VDD VDD sg13_lv_pmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 0.1 ua from the flip diode
xm23 load load VSS VSS sg13_lv_nmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long, little drain sensitivity
xm24 hold load VSS VSS sg13_lv_nmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xm23
xm25 CMG hold VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ low gm, hands over to the proportional path near 150 khz
xm26 CMG flip VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.5 to 0.7 ua, keeps xm25 on for either sign of the error
xci hold VSS cap_cmim w=20u l=20u $ 0.6 pf; a mos gate here leaks enough at ff_hot to offset the pair

* the choppers come last, because a device added above would move the mismatch draw of every
* device after it

* input chopper, CS straight and CX crossed
* the summing nodes sit near vcmi1, where nmos alone gives 95 to 330 ohm over the corners
xcip INP CS gatep VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ short channel, least charge per swap
xcxn INN CX gatep VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ matches xcip
xcin INN CS gaten VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ matches xcip
xcxp INP CX gaten VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ matches xcip

* output chopper, transmission gates between the first-stage outputs and the output stage, 2 to
* 5 kohm over the corners. every femtofarad here lowers the pole of the zero resistor with the
* output stage's gate, so the gates are small and the resistance is not
xcsnp XP CS drivep VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ l = 0.3 um for the lower threshold, carries the low supply
xcspp XP CSB drivep VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries the high supply
xcxnn XN CX drivep VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xcsnp
xcxpn XN CXB drivep VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xcspp
xcsnn XN CS driven VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xcsnp
xcspn XN CSB driven VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xcspp
xcxnp XP CX driven VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xcsnp
xcxpp XP CXB driven VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xcspp
.ends ota1
