* za_nor4_2: Y = !(A | B | C | D), drive 2. Pull-up: two stacks D, C, B, A in series (D next to Y,
* A next to VDD, the kit's stack order; Wp 1.12 um per device), in parallel; pull-down: the dual,
* each input's NMOS twice, eight in parallel (Wn 0.74 um). Written by hand.
.SUBCKT za_nor4_2 A B C D Y VDD VSS
MP0 Y D m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 m1 C m2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 m2 B m3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 m3 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y D q1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 q1 C q2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 q2 B q3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 q3 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 Y C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 Y B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
