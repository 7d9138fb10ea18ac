* za_fill_8: filler, 8 site(s): rails, taps and wells only, no devices. Written by hand.
.SUBCKT za_fill_8 VDD VSS
.ENDS
