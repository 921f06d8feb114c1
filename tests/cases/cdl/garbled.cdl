* deliberately unreadable device lines for the reader's tests
.SUBCKT no_width A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos l=0.13u
.ENDS
.SUBCKT bad_length A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=wide l=0.13u
.ENDS
.SUBCKT short_line A Z VDD VSS
MN0 Z A VSS
.ENDS
.SUBCKT units A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=740n
+ l=0.13u
.ENDS
