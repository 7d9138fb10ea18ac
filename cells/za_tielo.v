// za_tielo: constant 0 on L_LO. Hand-written behavioural model.
`timescale 1ns/1ps
module za_tielo (output L_LO);
  assign L_LO = 1'b0;
endmodule
