// za_nor2_2: Y = !(A | B). Hand-written behavioural model.
`timescale 1ns/1ps
module za_nor2_2 (input A, input B, output Y);
  assign Y = ~(A | B);
endmodule
