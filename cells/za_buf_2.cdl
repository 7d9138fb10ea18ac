* za_buf_2: X = A. Input inverter A -> n1 (1 finger(s), Wn 0.64 / Wp 1.0 um each, as the kit's
* buf_2 input stage), output inverter n1 -> X (2 finger(s) of Wn 0.74 / Wp 1.12 um). Written by hand.
.SUBCKT za_buf_2 A X VDD VSS
MN10 n1 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP10 n1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN20 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP20 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN21 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP21 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
