* fc_th22_1 cut short before its .ends
.subckt fc_th22_1 A B Z VDD VSS
X0 Z n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 x n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
