* fc_inv_1 with a Latin-1 µ in its comment
.SUBCKT fc_inv_1 A Z VDD VSS
.ENDS
