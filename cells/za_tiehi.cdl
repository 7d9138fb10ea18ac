* za_tiehi: L_HI = 1. A diode-connected NMOS holds node n near VSS; n turns on the PMOS that
* pulls L_HI to VDD. No gate is tied to a rail. Written by hand.
.SUBCKT za_tiehi L_HI VDD VSS
MN0 n n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 L_HI n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
