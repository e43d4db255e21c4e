.subckt trimdac VDD VSS CMG XP XN T5 T4 T3 T2 T1 T0 CAL

* unit current, a gate-source voltage over rppd
* the bias holds gm1 near a fixed conductance of rppd while the pair current follows its gm/id,
* so the unit current is set by xrg and not copied from CMG, which keeps the step flat
xm1 nbias CMG VDD VDD sg13_lv_pmos w=1.875u l=1.5u ad=0.6375p as=0.6375p pd=4.43u ps=4.43u $ 1/8 of the cmg diode
xma nbias ngs VSS VSS sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ density for a flat step over temperature
xmb nmir nbias ngs VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ follower, drain headroom at 1.08 v
xrg ngs VSS VSS rppd w=0.5u l=225u $ about 117 kohm, sets the unit current
xcg nbias VSS cap_cmim w=14.14u l=14.14u $ 0.3 pf, phase margin of the follower loop
xmp1 nmir nmir VDD VDD sg13_lv_pmos w=8u l=1.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ low density for headroom
xmp2 nref nmir VDD VDD sg13_lv_pmos w=8u l=1.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matches xmp1
xm2 nref nref VSS VSS sg13_lv_nmos w=14u l=10u ng=28 ad=2.38p as=2.55p pd=23.52u ps=25.2u $ 28 units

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
