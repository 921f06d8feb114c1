* fc_th22_1 without its input B
.subckt fc_th22_1 A Z VDD VSS
RA A VSS 1meg
RZ Z VSS 1k
.ends fc_th22_1
