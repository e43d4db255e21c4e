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

* cmfb pair on the resistive output average, its error current joins the replica current at CMG
xr1p OUTP sense VSS rppd w=0.5u l=1000u $ 2000 squares, about 508 kohm, drawn as ten 100 um segments
xr1n OUTN sense VSS rppd w=0.5u l=1000u $ matches xr1p
xcsp OUTP sense cap_cmim w=14.14u l=14.14u $ 0.3 pf, keeps the pair gate from slowing the sense node
xcsn OUTN sense cap_cmim w=14.14u l=14.14u $ matches xcsp
xm12 CMG sense tail VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 32 um2 for offset, weak inversion for gm
xm13 flip VCM tail VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches xm12
xm16 tail IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 4 ua tail from the ib diode
xm14 flip flip VDD VDD sg13_lv_pmos w=2.6u l=3u ad=0.884p as=0.884p pd=5.88u ps=5.88u $ reference flip, near the density of xm3
xm15 CMG flip VDD VDD sg13_lv_pmos w=2.6u l=3u ad=0.884p as=0.884p pd=5.88u ps=5.88u $ matches xm14

.ends ota1
