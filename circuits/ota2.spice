.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IB
r1 VDD VSS 1meg
.ends ota2
