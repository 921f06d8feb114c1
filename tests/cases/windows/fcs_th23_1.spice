* fcs_th23_1 with its ports in another order, as a stand-in netlist
.subckt fcs_th23_1 C VSS Z B VDD A
RA A VSS 1meg
RB B VSS 1meg
RC C VSS 1meg
RZ Z VSS 1k
.ends fcs_th23_1
