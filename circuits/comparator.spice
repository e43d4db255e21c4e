.subckt comparator VDD VSS INP INN CLK Y YB BS
r1 VDD VSS 1meg
.ends comparator
