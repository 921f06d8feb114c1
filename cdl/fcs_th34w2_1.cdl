* fcs_th34w2_1: TH34w2, static topology (A counts twice)
* Set is four series chains, one for each product of A B + A C + A D + B C D.
* Hold0 is four series chains with their own Z device, one for each product of
* the complement !A !B + !A !C + !A !D + !B !C !D, and hold1 is one Z pair per
* input. Sharing the A device of the set chains, or the Z device of the hold0
* chains, would leave an inner node on four or five devices. A strip holds a
* node between two gates only, and every Metal1 track over the bands is taken,
* so no inner node joins three devices. The order of the devices in each chain
* follows the strip and does not change the function.
* Sizes follow fcs_th23_1 by role. The three-deep hold0 chains are widened by
* their depth (0.42 x 3/2 = 0.63 um) and the four-deep chain likewise
* (0.42 x 4/2 = 0.84 um), which the PMOS band holds. The three-deep set chain
* stays at the band's 0.74 um. The four-deep reset stack keeps 1.12 um, as in
* fcs_th23_1, so N rises more slowly on NULL.
.SUBCKT fcs_th34w2_1 A B C D Z VDD VSS
*.PININFO A:I B:I C:I D:I Z:O VDD:B VSS:B
* set: A with any other input, or B C D, pull N low
MNS1A X1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS1B N B X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS2A N A X2 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS2C X2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS3A X3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS3D N D X3 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS4B X4 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNS4C X5 C X4 VSS sg13_lv_nmos w=0.74u l=0.13u
MNS4D N D X5 VSS sg13_lv_nmos w=0.74u l=0.13u
* reset: all inputs low pull N high
MPRD N D Y0 VDD sg13_lv_pmos w=1.12u l=0.13u
MPRA Y0 A Y1 VDD sg13_lv_pmos w=1.12u l=0.13u
MPRC Y1 C Y2 VDD sg13_lv_pmos w=1.12u l=0.13u
MPRB Y2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* hold1: Z high and an input high keep N low
MNHZA N Z H1A VSS sg13_lv_nmos w=0.30u l=0.13u
MNHA H1A A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNHB N B H1B VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZB H1B Z VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNHC H1C C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZC N Z H1C VSS sg13_lv_nmos w=0.30u l=0.13u
MNHZD N Z H1D VSS sg13_lv_nmos w=0.30u l=0.13u
MNHD H1D D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* hold0: Z low and the threshold not met keep N high
MPH1A G1A A VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPH1B G1B B G1A VDD sg13_lv_pmos w=0.63u l=0.13u
MPH1Z N Z G1B VDD sg13_lv_pmos w=0.63u l=0.13u
MPH2A N A G2A VDD sg13_lv_pmos w=0.63u l=0.13u
MPH2C G2C C G2A VDD sg13_lv_pmos w=0.63u l=0.13u
MPH2Z G2C Z VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPH3Z G3Z Z VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPH3D G3D D G3Z VDD sg13_lv_pmos w=0.63u l=0.13u
MPH3A N A G3D VDD sg13_lv_pmos w=0.63u l=0.13u
MPH4C G4C C VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MPH4D G4D D G4C VDD sg13_lv_pmos w=0.84u l=0.13u
MPH4B G4B B G4D VDD sg13_lv_pmos w=0.84u l=0.13u
MPH4Z N Z G4B VDD sg13_lv_pmos w=0.84u l=0.13u
* output inverter
MNO Z N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Z N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
