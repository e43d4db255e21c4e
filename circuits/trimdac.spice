.subckt trimdac VDD VSS CMG XP XN T5 T4 T3 T2 T1 T0 CAL
r1 VDD VSS 1meg
.ends trimdac
