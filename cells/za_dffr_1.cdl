* za_dffr_1: rising-edge D flip-flop, active-low asynchronous reset RESET_B -> Q = 0.
* Written by hand, not from the layout.
* Topology: za_dff_1's (clocked-inverter master-slave) with both feedbacks made clocked
* NAND2(., RESET_B): RESET_B = 0 opens an NMOS in series with each feedback pull-down and
* pulls the feedback's inner PMOS node to VDD, so the master drives m = 1 while CLK = 1 and the
* slave drives s = 1 while CLK = 0. With CLK = 1 the slave's input stage passes mb = !m = 0,
* s = 1 again: Q = !s = 0 with the clock stopped in either phase, no two stages fighting.
* Why in the feedbacks: the forward path (input stages, inverters) keeps the dff's speed.
.SUBCKT za_dffr_1 CLK D RESET_B Q VDD VSS
* clock inverters CLK -> cn, cn -> cp (two fingers each), skewed for the rising edge:
* CLK -> cn pulls down hard, cn -> cp pulls up hard
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 cp cn VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP3 cp cn VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* master input clocked inverter D -> m (on while CLK = 0)
MN4 m cn x1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 x1 D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 m cp x2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 x2 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master inverter m -> mb
MN6 mb m VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 mb m VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master feedback: clocked NAND2(mb, RESET_B) -> m (on while CLK = 1)
MN7 m cp x3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN8 x3 mb y3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN9 y3 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 m cn x4 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP8 x4 mb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP9 x4 RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave input clocked inverter mb -> s (on while CLK = 1)
MN10 s mb x5 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11 x5 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP10 s mb x6 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP11 x6 cn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* slave feedback: clocked NAND2(Q, RESET_B) -> s (on while CLK = 0)
MN12 s cn x7 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN13 x7 Q y7 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN14 y7 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP12 s cp x8 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP13 x8 Q VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP14 x8 RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* output inverter s -> Q, two fingers (0.84 / 1.12 um)
MN15 Q s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN16 Q s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP15 Q s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP16 Q s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
