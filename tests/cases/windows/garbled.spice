* fc_th22_1 cut off inside its port list
.subckt fc_th22_1 A B Z ÿþ VDD
