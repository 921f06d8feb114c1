* an .ENDS with no .SUBCKT open
.SUBCKT fc_inv_1 A Z VDD VSS
.ENDS
.ENDS
