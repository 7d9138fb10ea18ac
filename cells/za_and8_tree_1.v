// za_and8_tree_1: X = A & B & C & D & E & F & G & H. Hand-written behavioural model.
`timescale 1ns/1ps
module za_and8_tree_1 (input A, input B, input C, input D, input E, input F, input G, input H, output X);
  assign X = A & B & C & D & E & F & G & H;
endmodule
