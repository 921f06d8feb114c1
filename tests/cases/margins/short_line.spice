* fc_th22_1 with a device line that lost its terminals
.subckt fc_th22_1 A B Z VDD VSS
X0 Z n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 x n1
.ends fc_th22_1
