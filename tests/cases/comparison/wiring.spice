* Test case: gates and wiring of made-up cells for the hand calculation
.subckt gate A Z VDD VSS
X0 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 A VSS 1e-16
C1 A Z 3e-16
C2 Z VDD 5e-16
.ends gate
.subckt odd A Z VDD VSS
X0 Z A VSS VSS nokit_nmos w=1u l=0.13u
.ends odd
.subckt open A Z VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u
