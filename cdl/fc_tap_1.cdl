* fc_tap_1: ring continuation, no devices
.SUBCKT fc_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
