* fctwonor_th22_1: TH22, proposed topology with an output NOR beside the loop NOR, not drawn, kept for the output-form study
* Z and X are both NORs of N1 and N2, so the output load stays out of the loop.
* Sizes are those that sizing/forms.py chose for the shortest cycle within the benches.
.SUBCKT fctwonor_th22_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* set network
MNSA N1 A X1 VSS sg13_lv_nmos w=1.48u l=0.13u
MNSB X1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
* reset network, N2 = NOR(A, B)
MPRA Y0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPRB N2 B Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
MNRA N2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRB N2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* loop NOR of N1 and N2
MNL1 X N1 VSS VSS sg13_lv_nmos w=1.12u l=0.13u
MNL2 X N2 VSS VSS sg13_lv_nmos w=1.12u l=0.13u
MPL1 W N1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MPL2 X N2 W VDD sg13_lv_pmos w=2.24u l=0.13u
* feedback inverter from X
MNF N1 X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPF N1 X VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* output NOR of N1 and N2, drive 1
MNO1 Z N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNO2 Z N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO2 V N2 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MPO1 Z N1 V VDD sg13_lv_pmos w=2.24u l=0.13u
.ENDS
