* za_decap_4: MOS decoupling capacitor, 4 sites. NMOS gate on VDD over a VSS channel, PMOS gate
* on VSS over a VDD channel, one long-channel finger each. Written by hand.
.SUBCKT za_decap_4 VDD VSS
MN0 VSS VDD VSS VSS sg13_lv_nmos m=1 w=820.00n l=940.00n ng=1
MP0 VDD VSS VDD VDD sg13_lv_pmos m=1 w=1.24u l=940.00n ng=1
.ENDS
