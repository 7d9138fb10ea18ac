* za_nor2_2: Y = !(A | B), two fingers per input. Pull-up: two stacks Y-B-A-VDD (B next to Y, as
* the kit's nor2_2; Wp 1.12 um per finger); pull-down: A and B in parallel, two fingers each
* (Wn 0.74 um). Written by hand.
.SUBCKT za_nor2_2 A B Y VDD VSS
MP0 Y B m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 m1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B q1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 q1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
