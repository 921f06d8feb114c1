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
.SUBCKT two_points A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=1.2.3u l=0.13u
.ENDS
.SUBCKT zero_width A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0u l=0.13u
.ENDS
.SUBCKT least_width A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=5n l=0.13u
.ENDS
.SUBCKT two_lengths A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u l=0.26u
.ENDS
.SUBCKT two_lengths_cased A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u L=0.26u
.ENDS
.SUBCKT unread_parameter A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2
.ENDS
.SUBCKT bare_value A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u 2
.ENDS
.SUBCKT named_twice A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN0 Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
.SUBCKT named_twice_cased A Z VDD VSS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
mn0 Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
.SUBCKT high_voltage A Z VDD VSS
MN0 Z A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ENDS
.SUBCKT other_kit A Z VDD VSS
MN0 Z A VSS VSS nokit_nmos w=0.74u l=0.13u
.ENDS
.SUBCKT port_twice A A VDD VSS
.ENDS
