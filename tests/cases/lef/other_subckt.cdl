* a longer name that starts with fc_inv_1, and a comment that names it
* .SUBCKT fc_inv_1 A Z VDD VSS
.SUBCKT fc_inv_10 A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
