* za_tielo: L_LO = 0. A diode-connected PMOS holds node n near VDD; n turns on the NMOS that
* pulls L_LO to VSS. No gate is tied to a rail. Written by hand.
.SUBCKT za_tielo L_LO VDD VSS
MN0 L_LO n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
