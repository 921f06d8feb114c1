* fc_th22_1 with Z tied low through a resistor, so Z never crosses
.subckt fc_th22_1 A B Z VDD VSS
RA A VSS 1meg
RB B VSS 1meg
RZ Z VSS 1k
.ends fc_th22_1
