* za_fill_1: filler, 1 site(s): rails, taps and wells only, no devices. Written by hand.
.SUBCKT za_fill_1 VDD VSS
.ENDS
