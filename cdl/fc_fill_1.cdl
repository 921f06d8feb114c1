* fc_fill_1: ring continuation, no devices
.SUBCKT fc_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
