* RC low-pass in the place of a cell: 2 kOhm into 200 fF, so 0.69 RC is 277 ps
.subckt rc A Z VDD VSS
R1 A Z 2k
C1 Z VSS 200f
.ends rc
