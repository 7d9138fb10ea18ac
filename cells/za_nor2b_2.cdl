* za_nor2b_2: Y = !(A | !B_N). An inverter B_N -> B (Wn 0.64 um, Wp 1.0 um) and a NOR2 of
* drive 2 of A and B: pull-up two stacks Y-A-B-VDD (A next to Y, B next to VDD, the kit's
* order; Wp 1.12 um per finger), pull-down A and B in parallel, two fingers each (Wn 0.72 um);
* widths as the kit's nor2b_2. Written by hand.
.SUBCKT za_nor2b_2 A B_N Y VDD VSS
MNI B B_N VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPI B B_N VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP0 Y A m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 m1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y A q1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 q1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 Y B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
.ENDS
