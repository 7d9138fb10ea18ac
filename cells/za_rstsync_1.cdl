* za_rstsync_1: reset synchroniser, asynchronous assert, synchronous release.
* Written by hand, not from the layout.
* RESET_B_IN = 0 clears both flops at once in either clock phase: RESET_B_OUT = 0 after one
* flop's RESET_B -> Q. After the release a 1 enters flop 1 at the next rising CLK edge and
* reaches RESET_B_OUT at the edge after that.
* Two of za_dffr_1's flops (clocked-inverter master-slave latches, reset in the master's input
* stage and in the slave's feedback) sharing one pair of clock inverters. Flop 1's D is the
* constant 1: its master input keeps the pull-down m1 -> VSS (clock cn and reset in series)
* and the reset PMOS; the PMOS data stack of a D = 1 would never conduct and is left out (no
* gate tied to a rail). Flop 2 is za_dffr_1 with D = q1, Q = RESET_B_OUT. Both flops see
* RESET_B_IN directly (no buffer): the assertion is one flop's RESET_B -> Q.
.SUBCKT za_rstsync_1 CLK RESET_B_IN RESET_B_OUT VDD VSS
* clock inverters CLK -> cn, cn -> cp (two fingers each), skewed for the rising edge
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 cn CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 cp cn VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 cp cn VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
MP3 cp cn VDD VDD sg13_lv_pmos m=1 w=740.00n l=130.00n ng=1
* flop 1, master input (D = 1): m1 pulled down while CLK = 0 (cn) unless in reset; the reset
* PMOS pulls m1 up (wide: it wins over the master feedback with CLK = 1)
MN4 m1 cn x1a VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 x1a RESET_B_IN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 m1 RESET_B_IN VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* flop 1, master inverter m1 -> mb1
MN6 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP6 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* flop 1, master feedback: clocked inverter mb1 -> m1 (on while CLK = 1)
MN7 m1 cp x3a VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN8 x3a mb1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 m1 cn x4a VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP8 x4a mb1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* flop 1, slave input: clocked inverter mb1 -> s1 (on while CLK = 1)
MN9 s1 mb1 x5a VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN10 x5a cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 s1 mb1 x6a VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP10 x6a cn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* flop 1, slave feedback: clocked NAND2(q1, RESET_B_IN) -> s1 (on while CLK = 0)
MN11 s1 cn x7a VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN12 x7a q1 y7a VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN13 y7a RESET_B_IN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP11 s1 cp x8a VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP12 x8a q1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP13 x8a RESET_B_IN VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* flop 1, output inverter s1 -> q1, two fingers
MN14 q1 s1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN15 q1 s1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP14 q1 s1 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP15 q1 s1 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* flop 2, master input: clocked inverter q1 -> m2 (on while CLK = 0), reset NMOS in series in
* its pull-down, reset PMOS pulling m2 up
MN16 m2 cn x1b VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN17 x1b q1 y1b VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN18 y1b RESET_B_IN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP16 m2 cp x2b VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP17 x2b q1 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP18 m2 RESET_B_IN VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* flop 2, master inverter m2 -> mb2
MN19 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP19 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* flop 2, master feedback: clocked inverter mb2 -> m2 (on while CLK = 1)
MN20 m2 cp x3b VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN21 x3b mb2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP20 m2 cn x4b VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP21 x4b mb2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* flop 2, slave input: clocked inverter mb2 -> s2 (on while CLK = 1)
MN22 s2 mb2 x5b VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN23 x5b cp VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP22 s2 mb2 x6b VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP23 x6b cn VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* flop 2, slave feedback: clocked NAND2(RESET_B_OUT, RESET_B_IN) -> s2 (on while CLK = 0)
MN24 s2 cn x7b VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN25 x7b RESET_B_OUT y7b VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN26 y7b RESET_B_IN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP24 s2 cp x8b VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP25 x8b RESET_B_OUT VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP26 x8b RESET_B_IN VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* flop 2, output inverter s2 -> RESET_B_OUT, two fingers (0.84 / 1.12 um)
MN27 RESET_B_OUT s2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN28 RESET_B_OUT s2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP27 RESET_B_OUT s2 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP28 RESET_B_OUT s2 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
