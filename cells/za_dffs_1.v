// za_dffs_1: rising-edge D flip-flop, active-low asynchronous set: SET_B = 0 -> Q = 1
// whatever CLK does; otherwise Q takes D at each rising CLK edge. Hand-written behavioural model.
`timescale 1ns/1ps
module za_dffs_1 (input CLK, input D, input SET_B, output reg Q);
  always @(posedge CLK or negedge SET_B)
    if (!SET_B)
      Q <= 1'b1;
    else
      Q <= D;
endmodule
