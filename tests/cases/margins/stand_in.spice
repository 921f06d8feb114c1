* Stand-in TH22 for the margins tests, formatted with z_share and x_share before use:
* Z and X rise through RC towards their share of VDD once A and B are both high
.subckt fc_th22_1 A B Z VDD VSS
BSET set VSS V = min(v(A), v(B))
EN1 n1 VSS VDD set 1
EZ zi VSS set VSS {z_share}
RZ zi Z 10k
EX xi VSS set VSS {x_share}
RX xi x 10k
CX x VSS 5f
.ends fc_th22_1
