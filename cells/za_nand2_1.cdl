* za_nand2_1: Y = !(A & B). Pull-down: A and B in series (A at VSS, B at Y);
* pull-up: the dual, A and B in parallel. Written by hand, not from the layout.
.SUBCKT za_nand2_1 A B Y VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
