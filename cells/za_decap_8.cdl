* za_decap_8: MOS decoupling capacitor, 7 sites. NMOS gates on VDD over a VSS channel, PMOS gates
* on VSS over a VDD channel, two long-channel fingers each. Written by hand.
.SUBCKT za_decap_8 VDD VSS
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=820.00n l=1.00u ng=1
MN1 VSS VDD VSS VSS sg13_lv_nmos m=1 w=820.00n l=1.00u ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.00u ng=1
MP1 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=1.00u ng=1
.ENDS
