* *.PININFO lines for the reader's tests
.SUBCKT kit_form A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
.SUBCKT no_pininfo A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
.SUBCKT extra_pin A Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
.ENDS
.SUBCKT missing_port A B Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
.ENDS
.SUBCKT empty_pininfo A Z VDD VSS
*.PININFO
.ENDS
.SUBCKT unknown_letter A Z VDD VSS
*.PININFO A:X Z:O VDD:B VSS:B
.ENDS
.SUBCKT lower_letter A Z VDD VSS
*.PININFO A:i Z:O VDD:B VSS:B
.ENDS
.SUBCKT no_letter A Z VDD VSS
*.PININFO A: Z:O VDD:B VSS:B
.ENDS
.SUBCKT no_colon A Z VDD VSS
*.PININFO A Z:O VDD:B VSS:B
.ENDS
.SUBCKT pin_twice A Z VDD VSS
*.PININFO A:I A:I Z:O VDD:B VSS:B
.ENDS
.SUBCKT two_lines A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
*.PININFO A:I Z:O VDD:B VSS:B
.ENDS
