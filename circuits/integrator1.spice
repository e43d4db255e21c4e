.subckt integrator1 VDD VSS VIP VIN VREFP VREFN VCM VCMI1 X1P X1N X2P X2N P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RSTO RSTOB CALO CALOB T5 T4 T3 T2 T1 T0 IB IBC CS CSB CX CXB

* ota and trim
xota VDD VSS SP SN X1P X1N XP XN CMG VCM IB IBC CS CSB CX CXB ota1
xtrim VDD VSS CMG XP XN T5 T4 T3 T2 T1 T0 CALO trimdac

* sampling and dac capacitors, 1 pF each (25.77 um square)
xcsp BP TP cap_cmim w=25.77u l=25.77u
xcsn BN TN cap_cmim w=25.77u l=25.77u

* bottom plates: input in p1, reference chosen by y in p2
xinp VIP BP P1 P1B VDD VSS tgate $ about 2 kohm at mid-rail, 2 ns with 1 pF
xinn VIN BN P1 P1B VDD VSS tgate
xrpp VREFP BP DP DPB VDD VSS tgate
xrpn VREFN BP DN DNB VDD VSS tgate
xrnn VREFN BN DP DPB VDD VSS tgate
xrnp VREFP BN DN DNB VDD VSS tgate

* top plates near vcmi1 (about 0.3 V), so nmos alone; they open first
xtpc TP P1E VCMI1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 2.1 kohm at ss_cold, 1 pF settles in a few ns
xtnc TN P1E VCMI1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtps TP P2E SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtns TN P2E SP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrating capacitors, 4 pF as four 1 pF units for the ratio
xcip1 SN X1P cap_cmim w=25.77u l=25.77u
xcip2 SN X1P cap_cmim w=25.77u l=25.77u
xcip3 SN X1P cap_cmim w=25.77u l=25.77u
xcip4 SN X1P cap_cmim w=25.77u l=25.77u
xcin1 SP X1N cap_cmim w=25.77u l=25.77u
xcin2 SP X1N cap_cmim w=25.77u l=25.77u
xcin3 SP X1N cap_cmim w=25.77u l=25.77u
xcin4 SP X1N cap_cmim w=25.77u l=25.77u

* resonator, 6.8 fF: x2 sampled in p1, dumped in p2 unless cal
xcgp GAP GBP cap_cmim w=2.076u l=2.076u
xcgn GAN GBN cap_cmim w=2.076u l=2.076u
xgpa X2P GAP P1 P1B VDD VSS tgate wn=0.5u wp=1u $ small, junctions stay well below 6.8 fF
xgna X2N GAN P1 P1B VDD VSS tgate wn=0.5u wp=1u
xgpr VCM GAP P2 P2B VDD VSS tgate wn=0.5u wp=1u
xgnr VCM GAN P2 P2B VDD VSS tgate wn=0.5u wp=1u
xgpc GBP P1E VCMI1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum for the same reason
xgnc GBN P1E VCMI1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgps GBP P2E GMP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgns GBN P2E GMN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cal opens the path in series, so cal needs no gate of its own on the phases
xgpk GMP CALOB SP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgnk GMN CALOB SN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset shorts outputs and summing nodes pairwise
xrso X1P X1N RSTO RSTOB VDD VSS tgate $ default size, empties 4 pF within a clock
xrss SP RSTO SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cwsp SP VSS 20f
cwsn SN VSS 20f
cwop X1P VSS 50f
cwon X1N VSS 50f
cwbp BP VSS 30f
cwbn BN VSS 30f
.ends integrator1
