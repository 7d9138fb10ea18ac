* za_a22oi_1: Y = !((A1 & A2) | (B1 & B2)). Pull-down: the stacks A1-A2 and B1-B2 (A1, B1 at Y)
* in parallel; pull-up: the dual, B1 || B2 at Y in series with A1 || A2 at VDD.
* Kit sizing (NMOS 0.74, PMOS 1.12 um). Written by hand, not from the layout.
.SUBCKT za_a22oi_1 A1 A2 B1 B2 Y VDD VSS
MN0 Y A1 n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B1 n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 B2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y B1 x1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B2 x1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 x1 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 x1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
