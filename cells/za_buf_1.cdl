* za_buf_1: X = A. Input inverter A -> n1 (1 finger(s), Wn 0.55 / Wp 0.84 um each, as the kit's
* buf_1 input stage), output inverter n1 -> X (1 finger(s) of Wn 0.74 / Wp 1.12 um). Written by hand.
.SUBCKT za_buf_1 A X VDD VSS
MN10 n1 A VSS VSS sg13_lv_nmos m=1 w=550.00n l=130.00n ng=1
MP10 n1 A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN20 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP20 X n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
