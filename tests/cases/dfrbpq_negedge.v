// A wrong model (the bench must fail it): D sampled on the falling clock edge.
module sg13g2_dfrbpq_1 (input D, input CLK, input RESET_B, output reg Q);
  always @(negedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule
