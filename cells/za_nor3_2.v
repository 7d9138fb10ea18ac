// za_nor3_2: Y = !(A | B | C). Hand-written behavioural model.
`timescale 1ns/1ps
module za_nor3_2 (input A, input B, input C, output Y);
  assign Y = ~(A | B | C);
endmodule
