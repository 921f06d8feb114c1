* fc_inv_1 twice, the second in capitals
.SUBCKT fc_inv_1 A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
.SUBCKT FC_INV_1 A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
