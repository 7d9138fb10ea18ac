// za_fill_4: filler, no logic. Hand-written model.
`timescale 1ns/1ps
module za_fill_4 ();
endmodule
