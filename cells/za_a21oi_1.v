// za_a21oi_1: Y = !((A1 & A2) | B1). Hand-written behavioural model.
`timescale 1ns/1ps
module za_a21oi_1 (input A1, input A2, input B1, output Y);
  assign Y = ~((A1 & A2) | B1);
endmodule
