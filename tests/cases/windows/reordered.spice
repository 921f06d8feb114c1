* fc_th22_1 with its ports in another order, as a stand-in netlist
.subckt fc_th22_1 VSS Z B VDD A
RA A VSS 1meg
RB B VSS 1meg
RZ Z VSS 1k
.ends fc_th22_1
