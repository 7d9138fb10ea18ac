// za_buf_2: X = A. Hand-written behavioural model.
`timescale 1ns/1ps
module za_buf_2 (input A, output X);
  assign X = A;
endmodule
