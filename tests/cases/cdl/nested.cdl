* fc_inv_1 runs into the next .SUBCKT without its .ENDS
.SUBCKT fc_inv_1 A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.SUBCKT fc_inv_2 A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
