* za_rstfilt_1: reset glitch filter, RESET_B_OUT = RESET_B_IN once a low input has lasted longer
* than the filter's time constant; low pulses shorter than it never reach the output, release is
* immediate. Static CMOS, no clock. Written by hand.
* MP1 (W 0.3 um, L 1 um): a weak long-channel PMOS charges n1 slowly while RESET_B_IN is low
* (about a seventh of a minimum-length device's current, in one device instead of a stack of 8).
* MN1 (W 0.5 um): empties n1 at once when RESET_B_IN rises, so every short pulse starts from zero.
* MNC (W 0.55 um, L 1 um, source and drain on VSS): the gate-oxide capacitor n1 charges into,
* in inversion over the range where the output inverter switches.
* MP2/MN2: the output inverter (the kit's drive-1 widths), RESET_B_OUT = !n1.
* Sizes chosen so the window of labs/lab09_reset_glitch_filter/TASK.md (low pulses up to 0.40 ns
* ignored, from 1.80 ns passed) holds at typ, slow and fast - the threshold at slow is more than
* twice the one at fast - and a long reset asserts within the sign-off bench's 2 ns at slow.
.SUBCKT za_rstfilt_1 RESET_B_IN RESET_B_OUT VDD VSS
MP1 n1 RESET_B_IN VDD VDD sg13_lv_pmos m=1 w=300.00n l=1.00u ng=1
MN1 n1 RESET_B_IN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNC VSS n1 VSS VSS sg13_lv_nmos m=1 w=550.00n l=1.00u ng=1
MP2 RESET_B_OUT n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 RESET_B_OUT n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
