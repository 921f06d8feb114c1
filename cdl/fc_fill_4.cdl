* fc_fill_4: ring continuation, no devices
.SUBCKT fc_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
