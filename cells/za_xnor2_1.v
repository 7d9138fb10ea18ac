// za_xnor2_1: Y = !(A ^ B). Hand-written behavioural model.
`timescale 1ns/1ps
module za_xnor2_1 (input A, input B, output Y);
  assign Y = ~(A ^ B);
endmodule
