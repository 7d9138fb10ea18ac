* za_buf_4: X = A. Input inverter A -> n1 (2 finger(s), Wn 0.37 / Wp 0.84 um each, as the kit's
* buf_4 input stage), output inverter n1 -> X (4 finger(s) of Wn 0.74 / Wp 1.12 um). Written by hand.
.SUBCKT za_buf_4 A X VDD VSS
MN10 n1 A VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP10 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN11 n1 A VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP11 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN20 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP20 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN21 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP21 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN22 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP22 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN23 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP23 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
