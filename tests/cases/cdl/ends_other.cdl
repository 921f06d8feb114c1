* fc_inv_1 closed by the .ENDS of another name
.SUBCKT fc_inv_1 A Z VDD VSS
.ENDS fc_inv_2
