* fc_th22_1 with a port that the library does not list
.subckt fc_th22_1 A B C Z VDD VSS
X0 Z n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 x n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends fc_th22_1
