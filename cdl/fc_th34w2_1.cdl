* fc_th34w2_1: TH34w2, proposed topology (A counts twice)
* Set is A with each other input, and B C D, as series chains on N1. Each
* A pair keeps its own A device, as in fcs_th34w2_1: one A in series with
* B, C and D in parallel would put one inner node on eight fingers, which a
* strip cannot join. The pairs take the set sizes of fc_th22_1. The B C D
* stack is widened by its depth (1.48 x 3/2 = 2.22 um) as three chains of
* 0.74 um, the band's width, whose inner nodes need no contact. The
* four-deep reset stack keeps the band's 1.12 um. Two chains would add
* 1.12 um of reset gate to every input for 41 ps of NULL delay at tt.
* Loop, feedback and output inverters are those of fc_th22_1.
.SUBCKT fc_th34w2_1 A B C D Z VDD VSS
*.PININFO A:I B:I C:I D:I Z:O VDD:B VSS:B
* set network
MNS1A N1 A X1 VSS sg13_lv_nmos w=1.48u l=0.13u
MNS1B X1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MNS2A N1 A X2 VSS sg13_lv_nmos w=1.48u l=0.13u
MNS2C X2 C VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MNS3A N1 A X3 VSS sg13_lv_nmos w=1.48u l=0.13u
MNS3D X3 D VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MNS4D N1 D X4 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS4C X4 C X5 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS4B X5 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS5D N1 D X6 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS5C X6 C X7 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS5B X7 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS6D N1 D X8 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS6C X8 C X9 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS6B X9 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* reset network, N2 = NOR(A, B, C, D)
MPRA Y0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPRB Y1 B Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
MPRC Y2 C Y1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPRD N2 D Y2 VDD sg13_lv_pmos w=1.12u l=0.13u
MNRA N2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRB N2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRC N2 C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRD N2 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* loop NOR of N1 and N2
MNL1 X N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNL2 X N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPL1 W N1 VDD VDD sg13_lv_pmos w=1.48u l=0.13u
MPL2 X N2 W VDD sg13_lv_pmos w=1.48u l=0.13u
* feedback inverter
MNF N1 X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPF N1 X VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* output inverter
MNO Z N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Z N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
