* za_xor2_1: X = A ^ B = !(A.B + !(A + B)). Static CMOS, 10 transistors: a NOR2 (nr) drives an
* AOI21 whose OR term is nr - the compact restoring form (inputs see gates only, X is driven by
* one complementary stage). AOI21 pull-down: A (at X) in series with B, beside nr; pull-up: nr
* at X in series with A || B. Every device at kit sizing (NMOS 0.74, PMOS 1.12 um).
* Written by hand, not from the layout.
.SUBCKT za_xor2_1 A B X VDD VSS
MN0 nr A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 nr B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 nr A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X A q1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 q1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X nr VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X nr r1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 r1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 r1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
