* za_dff_1: rising-edge D flip-flop, no reset. Written by hand, not from the layout.
* Topology: master-slave of clocked inverters (C2MOS latches) with static feedback.
*   CLK -> cn -> cp: two clock inverters, two fingers each (sharp latch clocks whatever the
*   CLK slew; CLK loads one inverter).
*   Master, transparent while CLK = 0: clocked inverter D -> m (NMOS clock cn, PMOS clock cp),
*   inverter m -> mb, clocked feedback mb -> m (NMOS cp, PMOS cn).
*   Slave, transparent while CLK = 1: clocked inverter mb -> s (NMOS cp, PMOS cn, wider: it is
*   on the CLK -> Q path), output inverter s -> Q (two fingers), clocked feedback Q -> s
*   (NMOS cn, PMOS cp).
*   Why: a clocked inverter's only node leaving the row is its output, its data and clock
*   devices share diffusion in series, and the slave reads mb (a static node), not m.
.SUBCKT za_dff_1 CLK D Q VDD VSS
* clock inverters CLK -> cn, cn -> cp (two fingers each), skewed for the rising edge:
* CLK -> cn pulls down hard, cn -> cp pulls up hard (both wide: the latch clocks switch early)
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN1 cn CLK VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 cp cn VDD VDD sg13_lv_pmos m=1 w=940.00n l=130.00n ng=1
MP3 cp cn VDD VDD sg13_lv_pmos m=1 w=940.00n l=130.00n ng=1
* master input clocked inverter D -> m (on while CLK = 0), clock device next to m
MN4 m cn x1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 x1 D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 m cp x2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 x2 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master inverter m -> mb
MN6 mb m VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 mb m VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master feedback clocked inverter mb -> m (on while CLK = 1)
MN7 m mb x3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN8 x3 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 m mb x4 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP8 x4 cn VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave input clocked inverter mb -> s (on while CLK = 1), wider: on the CLK -> Q path
MN9 s mb x5 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN10 x5 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 s mb x6 VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP10 x6 cn VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
* slave feedback clocked inverter Q -> s (on while CLK = 0)
MN11 s Q x7 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN12 x7 cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP11 s Q x8 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP12 x8 cp VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* output inverter s -> Q, two fingers (0.84 / 1.12 um)
MN13 Q s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN14 Q s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP13 Q s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP14 Q s VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
