* za_nor4_1: Y = !(A | B | C | D). Pull-up: D, C, B, A in series, D next to Y, A next to VDD
* (the kit's stack order); pull-down: the dual, four NMOS in parallel. Written by hand.
.SUBCKT za_nor4_1 A B C D Y VDD VSS
MN0 Y D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y D p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 C p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p2 B p3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p3 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
