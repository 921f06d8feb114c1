* ports in the kit's order, output first, with the port list continued
.subckt nand2 Y A
+ B VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u
X3 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends nand2
