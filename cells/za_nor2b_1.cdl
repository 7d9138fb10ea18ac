* za_nor2b_1: Y = !(A | !B_N). An inverter B_N -> bi (Wn 0.55 / Wp 0.84 um, as the kit's
* nor2b_1) and a NOR2 of A and bi (Wn 0.74 / Wp 1.12 um): PMOS stack bi next to Y (it arrives
* last, one inverter after B_N), A next to VDD; NMOS bi || A. Written by hand.
.SUBCKT za_nor2b_1 A B_N Y VDD VSS
MNi0 bi B_N VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPi0 bi B_N VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 Y bi VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y bi p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
