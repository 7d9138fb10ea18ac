* za_aoi_wpf_1: Y = !(D + A.(B + C)), pull-up sized worst-path-first (lecture: Wp D=B=C=6,
* A=3 units, total 21; unit 0.14 um), pull-down as za_aoi_spf_1. Written by hand, not from the layout.
.SUBCKT za_aoi_wpf_1 A B C D Y VDD VSS
MN0 Y D VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN1 Y A m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 m1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 m1 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 x1 D VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 Y A x1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP2 Y C x2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 x2 B x1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
