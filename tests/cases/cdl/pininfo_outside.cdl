* a *.PININFO line before its .SUBCKT
*.PININFO A:I Z:O VDD:B VSS:B
.SUBCKT fc_inv_1 A Z VDD VSS
.ENDS
