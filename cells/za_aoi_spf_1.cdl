* za_aoi_spf_1: Y = !(D + A.(B + C)), pull-up sized shortest-path-first (lecture: Wp D=A=4,
* B=C=8 units, total 24; unit 0.14 um), pull-down inverter-equivalent (D=1, A=B=C=2 units of
* 0.37 um). PDN: D || (A series (B || C)), A next to Y. PUN: D (at VDD) series (A || (C series B)),
* C next to Y. Written by hand, not from the layout.
.SUBCKT za_aoi_spf_1 A B C D Y VDD VSS
MN0 Y D VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN1 Y A m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 m1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 m1 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 x1 D VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP1 Y A x1 VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP2 Y C x2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 x2 B x1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
