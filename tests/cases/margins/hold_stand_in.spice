* Stand-in TH22 for the hold tests, formatted with n1_keeper and x_keeper (A) before use:
* N1 and X are 5 fF nodes, each held by a keeper of exactly that current at most, N1
* towards the complement of X and X towards Z, and Z is the complement of N1. Set and
* reset stop at the rails, and the clamps keep a driven node within 0.3 V of them.
.subckt fc_th22_1 A B Z VDD VSS
BSET n1 VSS I = 50m * 0.5 * (1 + tanh((min(v(A), v(B)) - 0.5 * v(VDD)) / 0.05)) * tanh(v(n1) / 0.05)
BRESET VSS n1 I = 50m * 0.5 * (1 + tanh((0.5 * v(VDD) - max(v(A), v(B))) / 0.05)) * tanh((v(VDD) - v(n1)) / 0.05)
BKEEPN1 VSS n1 I = {n1_keeper} * tanh((v(VDD) - v(x) - v(n1)) / 0.05)
BCLAMPN1 VSS n1 I = 10m * ((max((-v(n1) - 0.3) / 0.02, 0) + ln(1 + exp(-abs((-v(n1) - 0.3) / 0.02)))) - (max((v(n1) - v(VDD) - 0.3) / 0.02, 0) + ln(1 + exp(-abs((v(n1) - v(VDD) - 0.3) / 0.02)))))
CN1 n1 VSS 5f
BZ Z VSS V = v(VDD) * 0.5 * (1 - tanh((v(n1) - 0.5 * v(VDD)) / 0.02))
BKEEPX VSS x I = {x_keeper} * tanh((v(Z) - v(x)) / 0.05)
BCLAMPX VSS x I = 10m * ((max((-v(x) - 0.3) / 0.02, 0) + ln(1 + exp(-abs((-v(x) - 0.3) / 0.02)))) - (max((v(x) - v(VDD) - 0.3) / 0.02, 0) + ln(1 + exp(-abs((v(x) - v(VDD) - 0.3) / 0.02)))))
CX x VSS 5f
.ends fc_th22_1
