* Transmission-gate master-slave flip-flops, rising edge, written by hand from the textbook
* schematic (not from any layout): a test netlist for the sequential benches, simulated as a
* schematic until the za_dff*_1 layouts land.
* Clock: cn = !CLK, cp = !cn. Master: TG1 (open while CLK=0) from D to a, forward gate a -> b,
* clocked feedback b -> a (while CLK=1). Slave: TG2 (open while CLK=1) from b to c, forward
* gate c -> e, clocked feedback e -> c (while CLK=0). Q = !c.
* Reset (Q=0, c=1): the master forward gate and the slave feedback are NANDs with RESET_B.
* Set (Q=1, c=0): the master forward gate and the slave feedback are NORs with !SET_B.
.SUBCKT za_sch_dff CLK D Q VDD VSS
MNC0 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPC0 cn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNC1 cp cn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPC1 cp cn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNT1 a cn D VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT1 a cp D VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNM0 b a VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPM0 b a VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPF0 f1 b VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPF1 a cn f1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNF1 a cp f2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNF0 f2 b VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNT2 c cp b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT2 c cn b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNS0 e c VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPS0 e c VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG0 g1 e VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG1 c cp g1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNG1 c cn g2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNG0 g2 e VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNQ Q c VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q c VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT za_sch_dffr CLK D RESET_B Q VDD VSS
MNC0 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPC0 cn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNC1 cp cn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPC1 cp cn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNT1 a cn D VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT1 a cp D VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* master forward gate b = !(a & RESET_B)
MNM0 b a m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNM1 m1 RESET_B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPM0 b a VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPM1 b RESET_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPF0 f1 b VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPF1 a cn f1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNF1 a cp f2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNF0 f2 b VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNT2 c cp b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT2 c cn b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNS0 e c VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPS0 e c VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave feedback c = !(e & RESET_B) while CLK=0
MPG0 g1 cp VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG1 c e g1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG2 c RESET_B g1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNG2 c cn g2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNG1 g2 e g3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNG0 g3 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNQ Q c VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q c VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT za_sch_dffs CLK D SET_B Q VDD VSS
* s = !SET_B; master forward gate b = !(a | s); slave feedback c = !(e | s) while CLK=0.
* (A first version set only the master's clocked feedback: a CLK edge during set with D=0
* passed the master's 1 to the slave before the feedback won, a glitch on Q that the
* removal search found.)
MNI0 s SET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPI0 s SET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNC0 cn CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPC0 cn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNC1 cp cn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPC1 cp cn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNT1 a cn D VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT1 a cp D VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNM0 b a VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNM1 b s VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPM1 m1 s VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPM0 b a m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPF0 f1 b VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPF1 a cn f1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNF1 a cp f2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNF0 f2 b VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNT2 c cp b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPT2 c cn b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNS0 e c VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPS0 e c VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG0 g1 cp VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG1 g3 s g1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPG2 c e g3 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNG2 c cn g2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNG1 g2 e VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNG0 g2 s VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNQ Q c VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q c VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
