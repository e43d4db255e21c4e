.subckt modulator VDD VSS CLK VIP VIN VREFP VREFN VCM T5 T4 T3 T2 T1 T0 CAL RSTI CHOP BS
xbias VDD VSS VCMI1 VCMI2 IB1 IB1C IB2 bias
xclock VDD VSS CLK Y YB RSTI CAL CHOP P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RSTO RSTOB CALO CALOB CS CSB CX CXB nonoverlap
xint1 VDD VSS VIP VIN VREFP VREFN VCM VCMI1 X1P X1N X2P X2N P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RSTO RSTOB CALO CALOB T5 T4 T3 T2 T1 T0 IB1 IB1C CS CSB CX CXB integrator1
xint2 VDD VSS X1P X1N X2P X2N VCM VCMI2 VREFP VREFN P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RSTO RSTOB IB2 integrator2
xcomp VDD VSS X2P X2N P1 Y YB BS comparator

* wire, phases run across both integrators
cwp1 P1 VSS 40f
cwp1b P1B VSS 40f
cwp2 P2 VSS 40f
cwp2b P2B VSS 40f
cwp1e P1E VSS 30f
cwp1eb P1EB VSS 30f
cwp2e P2E VSS 30f
cwp2eb P2EB VSS 30f
cwdp DP VSS 30f
cwdpb DPB VSS 30f
cwdn DN VSS 30f
cwdnb DNB VSS 30f
cwcs CS VSS 20f
cwcsb CSB VSS 20f
cwcx CX VSS 20f
cwcxb CXB VSS 20f
cwcm1 VCMI1 VSS 20f
cwcm2 VCMI2 VSS 20f
.ends modulator
