// za_buf_4: X = A. Hand-written behavioural model.
`timescale 1ns/1ps
module za_buf_4 (input A, output X);
  assign X = A;
endmodule
