* fcpaper_th22_1: TH22, proposed topology in the paper's output form, not drawn, kept for the output-form study
* Z is the NOR of N1 and N2 and closes the loop itself, so the output load sits in the loop.
* Sizes are those that sizing/forms.py chose for the shortest cycle within the benches.
.SUBCKT fcpaper_th22_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* set network
MNSA N1 A X1 VSS sg13_lv_nmos w=1.48u l=0.13u
MNSB X1 B VSS VSS sg13_lv_nmos w=1.48u l=0.13u
* reset network, N2 = NOR(A, B)
MPRA Y0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPRB N2 B Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
MNRA N2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNRB N2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* output NOR of N1 and N2, drive 1
MNO1 Z N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNO2 Z N2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO2 W N2 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MPO1 Z N1 W VDD sg13_lv_pmos w=2.24u l=0.13u
* feedback inverter from Z
MNF N1 Z VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPF N1 Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
