* za_fill_2: filler, 2 site(s): rails, taps and wells only, no devices. Written by hand.
.SUBCKT za_fill_2 VDD VSS
.ENDS
