* za_nand2b_1: Y = !(!A_N & B). An inverter A_N -> ai (Wn 0.55 / Wp 0.84 um, as the kit's
* nand2b_1) and a NAND2 of ai and B (Wn 0.74 / Wp 1.12 um): NMOS stack ai next to Y (it arrives
* last, one inverter after A_N), B next to VSS; PMOS ai || B. Written by hand.
.SUBCKT za_nand2b_1 A_N B Y VDD VSS
MNi0 ai A_N VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MPi0 ai A_N VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN0 Y ai n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y ai VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
