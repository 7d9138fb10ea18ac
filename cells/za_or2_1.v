// za_or2_1: X = A | B. Hand-written behavioural model.
`timescale 1ns/1ps
module za_or2_1 (input A, input B, output X);
  assign X = A | B;
endmodule
