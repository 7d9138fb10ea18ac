// za_and2_2: X = A & B (drive 2). Hand-written behavioural model.
`timescale 1ns/1ps
module za_and2_2 (input A, input B, output X);
  assign X = A & B;
endmodule
