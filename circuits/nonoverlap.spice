.subckt nonoverlap VDD VSS CLK Y YB RSTI CAL P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RSTO RSTOB CALO CALOB
r1 VDD VSS 1meg
.ends nonoverlap
