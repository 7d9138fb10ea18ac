// za_nor2b_2: Y = !(A | !B_N). Hand-written behavioural model.
`timescale 1ns/1ps
module za_nor2b_2 (input A, input B_N, output Y);
  assign Y = ~(A | ~B_N);
endmodule
