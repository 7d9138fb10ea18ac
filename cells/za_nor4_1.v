// za_nor4_1: Y = !(A | B | C | D). Hand-written behavioural model.
`timescale 1ns/1ps
module za_nor4_1 (input A, input B, input C, input D, output Y);
  assign Y = ~(A | B | C | D);
endmodule
