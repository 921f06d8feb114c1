* fc_inv_1 with its output port listed first
.SUBCKT fc_inv_1 Z A VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
