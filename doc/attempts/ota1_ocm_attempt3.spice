.subckt ota1 VDD VSS INP INN OUTP OUTN XP XN CMG VCM IB IBC

* tail-less input pair, drains straight to the first-stage outputs
xm1p XP INP VSS VSS sg13_lv_nmos w=25u l=4u ng=4 ad=4.25p as=6.375p pd=26.36u ps=39.54u $ 100 um2, gm/id near 12
xm1n XN INN VSS VSS sg13_lv_nmos w=25u l=4u ng=4 ad=4.25p as=6.375p pd=26.36u ps=39.54u $ matches xm1p

* common-mode replica into the cmg diode, sinks return the common-mode current
xm2p CMG INP VSS VSS sg13_lv_nmos w=12.5u l=4u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u $ half of xm1p
xm2n CMG INN VSS VSS sg13_lv_nmos w=12.5u l=4u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u $ half of xm1n
xm3 CMG CMG VDD VDD sg13_lv_pmos w=15u l=1.5u ad=5.1p as=5.1p pd=30.68u ps=30.68u $ low density, cmg near xp
xm4p XP CMG VDD VDD sg13_lv_pmos w=19.5u l=1.5u ad=6.63p as=6.63p pd=39.68u ps=39.68u $ 1.3 x xm3, adds the dac share
xm4n XN CMG VDD VDD sg13_lv_pmos w=19.5u l=1.5u ad=6.63p as=6.63p pd=39.68u ps=39.68u $ matches xm4p

* output stage
xm5p OUTP XP VDD VDD sg13_lv_pmos w=30u l=1u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ 40 ua for the second pole
xm5n OUTN XN VDD VDD sg13_lv_pmos w=30u l=1u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u $ matches xm5p
xm6p OUTP IBC cp VSS sg13_lv_nmos w=20u l=1u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ cascode for output gain
xm6n OUTN IBC cn VSS sg13_lv_nmos w=20u l=1u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ matches xm6p
xm7p cp IB VSS VSS sg13_lv_nmos w=20u l=2u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ 8 x ib, low vdsat
xm7n cn IB VSS VSS sg13_lv_nmos w=20u l=2u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ matches xm7p
xm8 IB IB VSS VSS sg13_lv_nmos w=2.5u l=2u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ ib diode
xm9 IBC IBC VSS VSS sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode gate, two overdrives

* miller compensation
xrzp XP zp VSS rppd w=1u l=22u $ zero near the ugf
xrzn XN zn VSS rppd w=1u l=22u $ matches xrzp
xccp zp OUTP cap_cmim w=36.4u l=36.4u $ 2 pf, sets sampled noise
xccn zn OUTN cap_cmim w=36.4u l=36.4u $ matches xccp

* current-compared cmfb, the error current joins the replica current at CMG
xr1p OUTP average VSS rppd w=0.5u l=500u $ half of 508 kohm, tapped for the integral path
xr3p average sense VSS rppd w=0.5u l=500u $ other half
xr1n OUTN average VSS rppd w=0.5u l=500u $ matches xr1p
xr3n average sense VSS rppd w=0.5u l=500u $ matches xr3p
xcsp OUTP sense cap_cmim w=14.14u l=14.14u $ 0.3 pf, lead zero near 1 mhz for cmfb phase
xcsn OUTN sense cap_cmim w=14.14u l=14.14u $ matches xcsp
xr2p VCM midpoint VSS rppd w=0.5u l=500u $ reference pair, tapped like the sense pair
xr4p midpoint ref VSS rppd w=0.5u l=500u $ other half
xr2n VCM midpoint VSS rppd w=0.5u l=500u $ matches xr2p
xr4n midpoint ref VSS rppd w=0.5u l=500u $ matches xr4p
xm10 sense sense VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sense diode
xm11 ref ref VSS VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xm10
xm12 CMG sense VSS VSS sg13_lv_nmos w=6u l=4u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 3 x, sets cmfb gain
xm13 flip ref VSS VSS sg13_lv_nmos w=6u l=4u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ matches xm12
xm14 flip flip VDD VDD sg13_lv_pmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ reference flip
xm15 CMG flip VDD VDD sg13_lv_pmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ matches xm14

* integral path, nulls the static error current at CMG
* the taps sit halfway between the output average and the diodes, so a pair offset
* returns about 1.7 times at the output, against 5 times at the diode nodes
xm20 load average tail VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 16 um2, sets the offset left at the output
xm21 hold midpoint tail VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xm20
xm22 tail flip VDD VDD sg13_lv_pmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 0.15 ua from the flip diode
xm23 load load VSS VSS sg13_lv_nmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long, little drain sensitivity
xm24 hold load VSS VSS sg13_lv_nmos w=1u l=20u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xm23
xm25 CMG hold VSS VSS sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ low gm, integral corner near 120 khz
xm26 CMG flip VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.9 ua, keeps xm25 on for either sign of the error
xci hold VSS cap_cmim w=20u l=20u $ 0.6 pf; a mos gate here leaks enough at ff_hot to offset the pair

.ends ota1
