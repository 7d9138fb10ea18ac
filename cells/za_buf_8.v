// za_buf_8: X = A. Hand-written behavioural model.
`timescale 1ns/1ps
module za_buf_8 (input A, output X);
  assign X = A;
endmodule
