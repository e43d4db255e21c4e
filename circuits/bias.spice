.subckt bias VDD VSS VCMI1 VCMI2 IB1 IB1C IB2
r1 VDD VSS 1meg
.ends bias
