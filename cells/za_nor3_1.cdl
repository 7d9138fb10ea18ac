* za_nor3_1: Y = !(A | B | C). Pull-up: C, B, A in series, C next to Y, A next to VDD (the
* kit's stack order); pull-down: the dual, three NMOS in parallel. Written by hand.
.SUBCKT za_nor3_1 A B C Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y C p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
