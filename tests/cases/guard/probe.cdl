* probe: two NMOS strips in one ptap ring, storage nodes N1 and X facing each other
.SUBCKT probe A B VSS
*.PININFO A:I B:I VSS:B
MNA N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB X B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
