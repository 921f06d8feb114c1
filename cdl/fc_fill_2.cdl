* fc_fill_2: ring continuation, no devices
.SUBCKT fc_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
