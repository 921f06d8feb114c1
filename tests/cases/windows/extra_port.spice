* fc_th22_1 with a port that the window benches lack
.subckt fc_th22_1 A B C Z VDD VSS
RA A VSS 1meg
RZ Z VSS 1k
.ends fc_th22_1
