// za_dff_1: rising-edge D flip-flop, no reset: Q takes D at each rising CLK edge.
// Hand-written behavioural model.
`timescale 1ns/1ps
module za_dff_1 (input CLK, input D, output reg Q);
  always @(posedge CLK)
    Q <= D;
endmodule
