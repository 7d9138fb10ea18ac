* za_nor3_2: Y = !(A | B | C), drive 2. Pull-up: two stacks C, B, A in series (C next to Y, A next
* to VDD, the kit's stack order; Wp 1.12 um per device), in parallel; pull-down: the dual, each
* input's NMOS twice, six in parallel (Wn 0.74 um). Written by hand.
.SUBCKT za_nor3_2 A B C Y VDD VSS
MP0 Y C m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 m1 B m2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 m2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y C q1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 q1 B q2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 q2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
