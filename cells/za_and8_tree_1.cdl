* za_and8_tree_1: X = A.B.C.D.E.F.G.H restructured: X = !(!(A.B.C.D) + !(E.F.G.H)).
* Stage 1: two NAND4 (stack from the output: A B C D and E F G H), stage 2: NOR2 (B-side input
* next to X in the PMOS stack). Written by hand, not from the layout.
.SUBCKT za_and8_tree_1 A B C D E F G H X VDD VSS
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
* NOR2 (na, nb) -> X; PMOS stack from X: nb, na
MN30 X na VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN31 X nb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP30 p1 na VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP31 X nb p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
