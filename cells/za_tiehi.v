// za_tiehi: constant 1 on L_HI. Hand-written behavioural model.
`timescale 1ns/1ps
module za_tiehi (output L_HI);
  assign L_HI = 1'b1;
endmodule
