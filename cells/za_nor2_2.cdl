* za_nor2_2: Y = !(A | B), two fingers per input. Pull-up: two stacks Y-A-B-VDD (A next to Y,
* Wp 1.12 um per finger); pull-down: A and B in parallel, two fingers each (Wn 0.74 um).
* Written by hand.
.SUBCKT za_nor2_2 A B Y VDD VSS
MP0 Y A m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 m1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y A q1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 q1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
