// za_nand3b_1: Y = !(!A_N & B & C). Hand-written behavioural model.
`timescale 1ns/1ps
module za_nand3b_1 (input A_N, input B, input C, output Y);
  assign Y = ~(~A_N & B & C);
endmodule
