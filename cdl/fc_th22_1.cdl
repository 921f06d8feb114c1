* fc_th22_1: TH22, proposed topology
.SUBCKT fc_th22_1 A B Z VDD VSS
* set network
MNSB N1 B X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNSA X1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* reset network, N2 = NOR(A, B)
MPRA Y0 A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MPRB N2 B Y0 VDD sg13_lv_pmos w=0.60u l=0.13u
MNRA N2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRB N2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output NOR of N1 and N2, pull-up in two stacks
MNO1 Z N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNO2 Z N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO1A Y1 N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPO2A Z N2 Y1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPO1B Y2 N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPO2B Z N2 Y2 VDD sg13_lv_pmos w=1.12u l=0.13u
* feedback inverter
MNK N1 Z VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPK N1 Z VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
