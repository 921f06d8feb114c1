* fcs_th23_1: TH23, static topology
* Set is three series pairs (AB, AC, BC) and hold0 three series triples, one for
* each pair of inputs with its own Z device, so no inner node joins three devices.
* The Z device sits at whichever end of its stack suits the strip; the order in
* a series stack does not change the function.
* Sizes follow fcs_th22_1 by role. The hold0 triples are one deeper than in
* TH22 and are widened by that depth (0.42 x 3/2 = 0.63 um), which the PMOS
* band holds. The three-deep reset stack keeps 1.12 um: widening it would need
* two fingers of 0.84 um per input, three more gates in a band of thirteen and
* twice the reset gate load on every input, so we accept the slower rise of N.
.SUBCKT fcs_th23_1 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* set: two inputs high pull N low
MNS1B X1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS1A N A X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS2A N A X2 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS2C X2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS3C X3 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS3B N B X3 VSS sg13_lv_nmos w=0.74u l=0.13u
* reset: all inputs low pull N high
MPRA Y0 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPRC Y1 C Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
MPRB N B Y1 VDD sg13_lv_pmos w=1.12u l=0.13u
* hold1: Z high and an input high keep N low
MNHZA H1A Z VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNHA N A H1A VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZB N Z H1B VSS sg13_lv_nmos w=0.30u l=0.13u
MNHB H1B B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZC N Z H1C VSS sg13_lv_nmos w=0.30u l=0.13u
MNHC H1C C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* hold0: Z low and two inputs low keep N high
MPH1A G1A A VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPH1B G1B B G1A VDD sg13_lv_pmos w=0.63u l=0.13u
MPH1Z N Z G1B VDD sg13_lv_pmos w=0.63u l=0.13u
MPH3Z N Z G3Z VDD sg13_lv_pmos w=0.63u l=0.13u
MPH3B G3Z B G3B VDD sg13_lv_pmos w=0.63u l=0.13u
MPH3C G3B C VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPH2C N C G2C VDD sg13_lv_pmos w=0.63u l=0.13u
MPH2A G2C A G2A VDD sg13_lv_pmos w=0.63u l=0.13u
MPH2Z G2A Z VDD VDD sg13_lv_pmos w=0.63u l=0.13u
* output inverter
MNO Z N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Z N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
