// A wrong model (the bench must fail it): the reset taken as active high.
module sg13g2_dfrbpq_1 (input D, input CLK, input RESET_B, output reg Q);
  always @(posedge CLK or posedge RESET_B)
    if (RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule
