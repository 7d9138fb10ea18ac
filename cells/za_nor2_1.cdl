* za_nor2_1: Y = !(A | B). Pull-down: A and B in parallel;
* pull-up: the dual, A and B in series (A at VDD, B at Y). Written by hand, not from the layout.
.SUBCKT za_nor2_1 A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
