* fcs_th22_1: TH22, static topology
* The hold networks are one series pair per input, so no hold node joins three devices.
.SUBCKT fcs_th22_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* set and reset
MNSB X1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNSA N A X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MPRB Y0 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPRA N A Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
* hold1: Z high and an input high keep N low
MNHA N A H1A VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZA H1A Z VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNHB N B H1B VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZB H1B Z VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* hold0: Z low and an input low keep N high
MPHA N A H0A VDD sg13_lv_pmos w=0.42u l=0.13u
MPHZA H0A Z VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPHB N B H0B VDD sg13_lv_pmos w=0.42u l=0.13u
MPHZB H0B Z VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* output inverter
MNO Z N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Z N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
