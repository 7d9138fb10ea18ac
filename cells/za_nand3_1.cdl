* za_nand3_1: Y = !(A & B & C). Pull-down: A, B, C in series, A next to Y, C next to VSS (the
* kit's stack order); pull-up: the dual, three PMOS in parallel. Written by hand.
.SUBCKT za_nand3_1 A B C Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
