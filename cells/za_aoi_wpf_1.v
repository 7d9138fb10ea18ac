// za_aoi_wpf_1: Y = !(D | (A & (B | C))). Hand-written behavioural model.
`timescale 1ns/1ps
module za_aoi_wpf_1 (input A, input B, input C, input D, output Y);
  assign Y = ~(D | (A & (B | C)));
endmodule
