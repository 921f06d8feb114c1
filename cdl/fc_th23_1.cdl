* fc_th23_1: TH23, proposed topology
* The output is an inverter from N1, outside the loop of the NOR (X) and the
* feedback inverter, as in fc_th22_1.
* Sizes follow fc_th22_1 by role, and each set pair is sized as its set stack.
* The three-deep reset stack keeps 1.12 um: widening it by its depth would need
* two 0.84 um fingers per input and three more gates, and would double the
* reset gate load on every input, for a NULL about 7% faster.
.SUBCKT fc_th23_1 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* set network: two inputs high pull N1 low
MNS1A N1 A X1 VSS sg13_lv_nmos w=1.48u l=0.13u
MNS1B X1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MNS2A N1 A X2 VSS sg13_lv_nmos w=1.48u l=0.13u
MNS2C X2 C VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MNS3C N1 C X3 VSS sg13_lv_nmos w=1.48u l=0.13u
MNS3B X3 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
* reset network, N2 = NOR(A, B, C)
MPRA Y0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPRC Y1 C Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
MPRB N2 B Y1 VDD sg13_lv_pmos w=1.12u l=0.13u
MNRA N2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRB N2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRC N2 C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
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
