* za_nand2b_2: Y = !(!A_N & B). An inverter A_N -> A (Wn 0.55 um, Wp 0.84 um) and a NAND2 of
* drive 2 of B and A: pull-down two stacks Y-B-A-VSS (B next to Y, A next to VSS, the kit's
* order; Wn 0.72 um per finger), pull-up B and A in parallel, two fingers each (Wp 1.12 um);
* widths as the kit's nand2b_2. Written by hand.
.SUBCKT za_nand2b_2 A_N B Y VDD VSS
MNI A A_N VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPI A A_N VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 Y B m1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 m1 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 Y B q1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 q1 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP0 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
