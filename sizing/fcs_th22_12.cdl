* fcs_th22_12: TH22, static topology with shared hold nodes, not drawn, kept for the sizing comparison
* Each hold network shares its Z-gated device between the inputs, so H1 and H0
* join three devices, which the template cannot wire.
.SUBCKT fcs_th22_12 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* set and reset
MNSA N A X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNSB X1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPRA Y0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPRB N B Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
* hold1: Z high and an input high keep N low
MNHA N A H1 VSS sg13_lv_nmos w=0.30u l=0.13u
MNHB N B H1 VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZ H1 Z VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* hold0: Z low and an input low keep N high
MPHA H0 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPHB H0 B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPHZ N Z H0 VDD sg13_lv_pmos w=0.42u l=0.13u
* output inverter
MNO Z N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Z N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
