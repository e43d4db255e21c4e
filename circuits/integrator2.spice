.subckt integrator2 VDD VSS X1P X1N X2P X2N VCM VCMI2 VREFP VREFN P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RSTO RSTOB IB

* ota
xota VDD VSS SP SN X2P X2N VCM IB ota2

* x1 path, 0.4 pF as two 0.2 pF units (11.494 um square)
xcap1 AP TP cap_cmim w=11.494u l=11.494u
xcap2 AP TP cap_cmim w=11.494u l=11.494u
xcan1 AN TN cap_cmim w=11.494u l=11.494u
xcan2 AN TN cap_cmim w=11.494u l=11.494u
xapx X1P AP P1 P1B VDD VSS tgate wn=2u wp=4u $ about 10 kohm with 0.4 pF, 4 ns
xanx X1N AN P1 P1B VDD VSS tgate wn=2u wp=4u
xapc VCM AP P2 P2B VDD VSS tgate wn=2u wp=4u
xanc VCM AN P2 P2B VDD VSS tgate wn=2u wp=4u
xtpc TP VCMI2 P1E P1EB VDD VSS tgate wn=2u wp=4u
xtnc TN VCMI2 P1E P1EB VDD VSS tgate wn=2u wp=4u
xtps TP SN P2E P2EB VDD VSS tgate wn=2u wp=4u
xtns TN SP P2E P2EB VDD VSS tgate wn=2u wp=4u

* dac path, 0.2 pF: vcm in p1, reference chosen by y in p2
xcbp BP UP cap_cmim w=11.494u l=11.494u
xcbn BN UN cap_cmim w=11.494u l=11.494u
xbpc VCM BP P1 P1B VDD VSS tgate wn=1u wp=2u $ half size for half the capacitor
xbnc VCM BN P1 P1B VDD VSS tgate wn=1u wp=2u
xbpp VREFP BP DP DPB VDD VSS tgate wn=1u wp=2u
xbpn VREFN BP DN DNB VDD VSS tgate wn=1u wp=2u
xbnn VREFN BN DP DPB VDD VSS tgate wn=1u wp=2u
xbnp VREFP BN DN DNB VDD VSS tgate wn=1u wp=2u
xupc UP VCMI2 P1E P1EB VDD VSS tgate wn=1u wp=2u
xunc UN VCMI2 P1E P1EB VDD VSS tgate wn=1u wp=2u
xups UP SN P2E P2EB VDD VSS tgate wn=1u wp=2u
xuns UN SP P2E P2EB VDD VSS tgate wn=1u wp=2u

* integrating capacitors, 0.8 pF as four 0.2 pF units
xcip1 SN X2P cap_cmim w=11.494u l=11.494u
xcip2 SN X2P cap_cmim w=11.494u l=11.494u
xcip3 SN X2P cap_cmim w=11.494u l=11.494u
xcip4 SN X2P cap_cmim w=11.494u l=11.494u
xcin1 SP X2N cap_cmim w=11.494u l=11.494u
xcin2 SP X2N cap_cmim w=11.494u l=11.494u
xcin3 SP X2N cap_cmim w=11.494u l=11.494u
xcin4 SP X2N cap_cmim w=11.494u l=11.494u

* reset shorts outputs and summing nodes pairwise
xrso X2P X2N RSTO RSTOB VDD VSS tgate wn=2u wp=4u
xrss SP SN RSTO RSTOB VDD VSS tgate wn=2u wp=4u

* wire
cwsp SP VSS 15f
cwsn SN VSS 15f
cwop X2P VSS 30f
cwon X2N VSS 30f
.ends integrator2
