.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IB

* bias and tail
xbd1 IB IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.5 uA unit
xbd2 IB IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt1 tail IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tail 5 uA
xt2 tail IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* input pair
xi1 o1p INP tail VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same density as vcmi2 replica
xi2 o1n INN tail VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* loads under common-mode control
xl1 o1p vcf VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long l for gain
xl2 o1n vcf VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output stage
xo1 OUTP o1p VDD VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ short l, p2 above 2x ugf
xo2 OUTN o1n VDD VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xs1 OUTP IB VSS VSS sg13_lv_nmos w=10u l=2u ng=5 ad=2.04p as=2.04p pd=14.04u ps=14.04u $ 12.5 uA sink
xs2 OUTN IB VSS VSS sg13_lv_nmos w=10u l=2u ng=5 ad=2.04p as=2.04p pd=14.04u ps=14.04u

* miller capacitors with zero resistors
xrz1 OUTP zp VSS rppd w=1u l=38u $ about 1/gm of xo1
xcc1 zp o1p cap_cmim w=16u l=16u $ 0.39 pF sets ugf
xrz2 OUTN zn VSS rppd w=1u l=38u
xcc2 zn o1n cap_cmim w=16u l=16u

* common-mode feedback
* two difference pairs compare each output with VCM, so no resistor loads the outputs
xct1 ta IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit per pair
xct2 tb IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc1 vcf OUTP ta VSS sg13_lv_nmos w=3u l=5u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ long l for input range
xc2 vcx VCM ta VSS sg13_lv_nmos w=3u l=5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xc3 vcf OUTN tb VSS sg13_lv_nmos w=3u l=5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xc4 vcx VCM tb VSS sg13_lv_nmos w=3u l=5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcd vcf vcf VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcx vcx vcx VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches drains of xc2, xc4
.ends ota2
