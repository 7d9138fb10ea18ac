// za_nand2b_2: Y = !(!A_N & B). Hand-written behavioural model.
`timescale 1ns/1ps
module za_nand2b_2 (input A_N, input B, output Y);
  assign Y = ~(~A_N & B);
endmodule
