* za_nand2_2: Y = !(A & B), two fingers per input. Pull-down: two stacks Y-A-B-VSS (A next to Y,
* Wn 0.72 um per finger as the kit's nand2_2); pull-up: A and B in parallel, two fingers each
* (Wp 1.12 um). Written by hand.
.SUBCKT za_nand2_2 A B Y VDD VSS
MN0 Y A m1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 m1 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 Y A q1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 q1 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
