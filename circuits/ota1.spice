.subckt ota1 VDD VSS INP INN OUTP OUTN XP XN CMG VCM IB IBC
r1 VDD VSS 1meg
.ends ota1
