* za_o21ai_1: Y = !((A1 | A2) & B1). Pull-down: B1 at Y in series with A1 || A2 at VSS;
* pull-up: the dual, A1 and A2 in series (A1 at Y) beside B1. Kit sizing (NMOS 0.74, PMOS 1.12 um).
* Written by hand, not from the layout.
.SUBCKT za_o21ai_1 A1 A2 B1 Y VDD VSS
MN0 Y B1 n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
