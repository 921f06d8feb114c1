* fcs_th34w2_1 as a stand-in netlist
.subckt fcs_th34w2_1 A B C D Z VDD VSS
RA A VSS 1meg
RB B VSS 1meg
RC C VSS 1meg
RD D VSS 1meg
RZ Z VSS 1k
.ends fcs_th34w2_1
