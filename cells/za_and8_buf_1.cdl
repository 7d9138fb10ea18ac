* za_and8_buf_1: the za_and8_tree_1 tree (NOR2 output n3) buffered by INV (n4) and a 4-finger INV to X.
* Stage 1: two NAND4 (stack from the output: A B C D and E F G H), stage 2: NOR2 (B-side input
* next to X in the PMOS stack). Written by hand, not from the layout.
.SUBCKT za_and8_buf_1 A B C D E F G H X VDD VSS
* NAND4 (A..D) -> na
MN10 na A a1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN11 a1 B a2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN12 a2 C a3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN13 a3 D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP10 na A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP11 na B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP12 na C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP13 na D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* NAND4 (E..H) -> nb
MN20 nb E b1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN21 b1 F b2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN22 b2 G b3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN23 b3 H VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP20 nb E VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP21 nb F VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP22 nb G VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP23 nb H VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* NOR2 (na, nb) -> n3; PMOS stack from n3: nb, na
MN30 n3 na VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN31 n3 nb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP30 p1 na VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP31 n3 nb p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1

* INV n3 -> n4
MN40 n4 n3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP40 n4 n3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* INV x4 (four fingers) n4 -> X
MN50 X n4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN51 X n4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN52 X n4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN53 X n4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP50 X n4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP51 X n4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP52 X n4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP53 X n4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
