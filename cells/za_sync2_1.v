// za_sync2_1: two-flop synchroniser, no reset: Q takes D two rising CLK edges later
// (Q1 = D at one edge, Q = Q1 at the next). Hand-written behavioural model.
`timescale 1ns/1ps
module za_sync2_1 (input CLK, input D, output reg Q);
  reg Q1;
  always @(posedge CLK) begin
    Q1 <= D;
    Q <= Q1;
  end
endmodule
