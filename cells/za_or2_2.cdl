* za_or2_2: X = A | B, drive 2. NOR2 to n1 (pull-up B next to n1, A next to VDD, Wp 0.84 um;
* pull-down A, B in parallel, Wn 0.55 um: the kit's or2_2 first stage), then an inverter n1 -> X
* of two fingers (Wn 0.74 / Wp 1.12 um each). Written by hand.
.SUBCKT za_or2_2 A B X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP0 n1 B p1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
