* za_fill_4: filler, 4 site(s): rails, taps and wells only, no devices. Written by hand.
.SUBCKT za_fill_4 VDD VSS
.ENDS
