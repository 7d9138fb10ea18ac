* za_mux2_1: X = S ? A1 : A0. Static CMOS, 12 transistors: an inverter makes Sb, an AOI22 makes
* Xb = !(A0.Sb + S.A1), an inverter drives X = !Xb (inputs see gates only, X is restored; a
* transmission-gate mux would load A0/A1 with diffusion). AOI22 pull-down: A0 (at Xb) in series
* with Sb, beside S (at Xb) in series with A1; pull-up: S || A1 at Xb in series with A0 || Sb.
* Every device at kit sizing (NMOS 0.74, PMOS 1.12 um). Written by hand, not from the layout.
.SUBCKT za_mux2_1 A0 A1 S X VDD VSS
MN0 Sb S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Sb S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Xb A0 k1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 k1 Sb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Xb S k2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 k2 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Xb S x1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Xb A1 x1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 x1 A0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 x1 Sb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 X Xb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 X Xb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
