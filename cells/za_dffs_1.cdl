* za_dffs_1: rising-edge D flip-flop, active-low asynchronous set SET_B -> Q = 1.
* Written by hand, not from the layout.
* Topology: za_dff_1's (clocked-inverter master-slave) with the master inverter and the second
* clock inverter made NAND2(., SET_B). SET_B = 0 forces mb = 1 and holds cp = 1. With CLK = 1
* that is the normal phase: the master holds m = !mb = 0, the slave passes s = !mb = 0. With
* CLK = 0 (cn = 1, cp = 1) every clocked stage can only pull down: m and s fall through their
* NMOS (mb = 1, Q = 1), nothing pulls up, nothing fights. Q = !s = 1 with the clock stopped in
* either phase; after release the latches hold until the next rising edge.
* Why there: a PMOS on SET_B can only pull a node up, and mb and cp are the nodes that are 1
* in the set state; forcing s or m (0) would need SET_B inverted.
.SUBCKT za_dffs_1 CLK D SET_B Q VDD VSS
* clock inverter CLK -> cn (two fingers)
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 cn CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* clock NAND2(cn, SET_B) -> cp
MN2 cp cn z2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 z2 SET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 cp cn VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP3 cp SET_B VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* master input clocked inverter D -> m (on while CLK = 0)
MN4 m cn x1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 x1 D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 m cp x2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 x2 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master NAND2(m, SET_B) -> mb
MN6 mb m z1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7 z1 SET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 mb m VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP7 mb SET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master feedback clocked inverter mb -> m (on while CLK = 1)
MN8 m mb x3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN9 x3 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP8 m mb x4 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP9 x4 cn VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave input clocked inverter mb -> s (on while CLK = 1)
MN10 s mb x5 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN11 x5 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP10 s mb x6 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP11 x6 cn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* slave feedback clocked inverter Q -> s (on while CLK = 0)
MN12 s Q x7 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN13 x7 cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP12 s Q x8 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP13 x8 cp VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* output inverter s -> Q, two fingers (0.84 / 1.12 um)
MN14 Q s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN15 Q s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP14 Q s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP15 Q s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
