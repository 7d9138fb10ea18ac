* za_sync2_1: two-flop synchroniser, no reset: Q = D two rising CLK edges later.
* Written by hand, not from the layout.
* Two master-slave flip-flops of clocked inverters (C2MOS latches with static feedback, as
* za_dff_1) sharing one pair of clock inverters CLK -> cn -> cp (one CLK pin load, one clock
* edge for both stages). Q1 is the node between the stages: it holds the first stage's
* possibly metastable output for a clock period; kept short and light (it drives the first
* stage's slave feedback and the second stage's master input only).
* First stage: its master inverter (m1 -> mb1) widened to 0.74 / 0.84 um (the library latch
* is 0.42 / 0.42): the master loop is what resolves a metastable capture, and a stronger
* inverter in it shortens its time constant tau.
* Second stage: za_dff_1's devices; its master inverter in two fingers.
.SUBCKT za_sync2_1 CLK D Q VDD VSS
* clock inverters CLK -> cn, cn -> cp, two fingers each (as za_dff_1)
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 cp cn VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP3 cp cn VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* ---- first stage: D -> Q1
* master input clocked inverter D -> m1 (on while CLK = 0), clock device next to m1
MN4 m1 cn x11 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 x11 D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 m1 cp x12 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 x12 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master inverter m1 -> mb1, widened (the metastable loop)
MN6 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* master feedback clocked inverter mb1 -> m1 (on while CLK = 1)
MN7 m1 mb1 x13 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN8 x13 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 m1 mb1 x14 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP8 x14 cn VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave input clocked inverter mb1 -> s1 (on while CLK = 1)
MN9 s1 mb1 x15 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10 x15 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 s1 mb1 x16 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP10 x16 cn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* slave feedback clocked inverter Q1 -> s1 (on while CLK = 0)
MN11 s1 Q1 x17 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN12 x17 cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP11 s1 Q1 x18 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP12 x18 cp VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* output inverter s1 -> Q1, two fingers
MN13 Q1 s1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN14 Q1 s1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP13 Q1 s1 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP14 Q1 s1 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* ---- second stage: Q1 -> Q
* master input clocked inverter Q1 -> m2 (on while CLK = 0), clock device next to m2
MN15 m2 cn x21 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN16 x21 Q1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP15 m2 cp x22 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP16 x22 Q1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master inverter m2 -> mb2, two fingers
MN17 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN18 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP17 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP18 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master feedback clocked inverter mb2 -> m2 (on while CLK = 1)
MN19 m2 mb2 x23 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN20 x23 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP19 m2 mb2 x24 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP20 x24 cn VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave input clocked inverter mb2 -> s2 (on while CLK = 1)
MN21 s2 mb2 x25 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN22 x25 cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP21 s2 mb2 x26 VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP22 x26 cn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* slave feedback clocked inverter Q -> s2 (on while CLK = 0)
MN23 s2 Q x27 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN24 x27 cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP23 s2 Q x28 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP24 x28 cp VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* output inverter s2 -> Q, two fingers
MN25 Q s2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN26 Q s2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP25 Q s2 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP26 Q s2 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
