// za_dffr_1: rising-edge D flip-flop, active-low asynchronous reset: RESET_B = 0 -> Q = 0
// whatever CLK does; otherwise Q takes D at each rising CLK edge. Hand-written behavioural model.
`timescale 1ns/1ps
module za_dffr_1 (input CLK, input D, input RESET_B, output reg Q);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
endmodule
