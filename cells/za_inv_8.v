// za_inv_8: Y = !A. Hand-written behavioural model.
`timescale 1ns/1ps
module za_inv_8 (input A, output Y);
  assign Y = ~A;
endmodule
