* za_xnor2_1: Y = !(A ^ B) = !((A + B) . !(A.B)). Static CMOS, 10 transistors: a NAND2 (nd)
* drives an OAI21 whose AND term is nd (the dual of za_xor2_1). OAI21 pull-down: nd at Y in
* series with A || B; pull-up: A (at Y) in series with B, beside nd. Every device at kit sizing
* (NMOS 0.74, PMOS 1.12 um). Written by hand, not from the layout.
.SUBCKT za_xnor2_1 A B Y VDD VSS
MN0 nd A m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 m1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 nd A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 nd B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 Y nd s1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 s1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 s1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Y A q1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 q1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y nd VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
