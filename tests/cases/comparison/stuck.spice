* Test case: a stand-in cell whose output never leaves VSS
.subckt stuck A B Z VDD VSS
R0 Z VSS 1k
C0 A VSS 1f
C1 B VSS 1f
.ends stuck
