* za_dffr_1: rising-edge D flip-flop, active-low asynchronous reset RESET_B -> Q = 0.
* Written by hand, not from the layout.
* Topology: za_dff_1's (clocked-inverter master-slave). Reset in the master's input stage: an
* NMOS on RESET_B in series with its pull-down and a PMOS on RESET_B from m to VDD, so m = 1
* (mb = 0) in reset whatever D and CLK. Slave feedback made a clocked NAND2(Q, RESET_B): the
* slave drives s = 1 while CLK = 0; with CLK = 1 its input stage passes mb = 0, s = 1 again.
* Q = !s = 0 with the clock stopped in either phase, and no glitch on Q when CLK rises during
* reset (the master never holds !D = 0 in reset). With CLK = 1 the reset PMOS (MP6) overpowers
* the master feedback's NMOS stack until mb falls: hence 0.84 um (at 0.42 um, RESET_B -> Q took
* 0.74 ns typ and 1.01 ns slow with CLK = 1, 0.36 and 0.57 ns at 0.84 um).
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
* master input clocked inverter D -> m (on while CLK = 0), RESET_B in series in the pull-down,
* RESET_B PMOS pulling m up (wider: it wins over the master feedback with CLK = 1)
MN4 m cn x1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 x1 D y1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 y1 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 m cp x2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 x2 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 m RESET_B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* master inverter m -> mb
MN7 mb m VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 mb m VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master feedback: clocked inverter mb -> m (on while CLK = 1)
MN8 m cp x3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN9 x3 mb VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP8 m cn x4 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP9 x4 mb VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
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
