* fc_th22_1 with a device model that the kit lacks, so ngspice refuses the deck
.subckt fc_th22_1 A B Z VDD VSS
X0 Z A VSS VSS nokit_nmos w=0.74u l=0.13u
X1 Z B VDD VDD nokit_pmos w=1.12u l=0.13u
.ends fc_th22_1
