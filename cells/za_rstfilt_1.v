// za_rstfilt_1: reset glitch filter. Hand-written library model: RESET_B_OUT follows RESET_B_IN
// (its settled, DC value). The filtering of short low pulses is analog timing (a long-channel
// RC node): it is graded on the extracted cell by labs/lab09_reset_glitch_filter, and the library
// Verilog's specify block carries the cell's (long) falling delay from the Liberty.
`timescale 1ns/1ps
module za_rstfilt_1 (input RESET_B_IN, output RESET_B_OUT);
  assign RESET_B_OUT = RESET_B_IN;
endmodule
