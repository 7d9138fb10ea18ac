// za_fill_1: filler, no logic. Hand-written model.
`timescale 1ns/1ps
module za_fill_1 ();
endmodule
