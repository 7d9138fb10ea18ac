// za_rstsync_1: reset synchroniser. RESET_B_IN = 0 clears both flops at once whatever CLK
// does (RESET_B_OUT = 0: asynchronous assert); after RESET_B_IN rises, a 1 enters the first
// flop (q1) at the next rising CLK edge and reaches RESET_B_OUT at the edge after that
// (synchronous release). Hand-written behavioural model.
`timescale 1ns/1ps
module za_rstsync_1 (input CLK, input RESET_B_IN, output reg RESET_B_OUT);
  reg q1;
  always @(posedge CLK or negedge RESET_B_IN)
    if (!RESET_B_IN) begin
      q1 <= 1'b0;
      RESET_B_OUT <= 1'b0;
    end else begin
      q1 <= 1'b1;
      RESET_B_OUT <= q1;
    end
endmodule
