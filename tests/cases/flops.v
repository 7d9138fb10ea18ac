// Behavioural models of the flip-flops the sequential benches run, written by hand from
// their data sheets: rising-edge D flop, active-low asynchronous reset (Q=0) or set (Q=1).
module sg13g2_dfrbpq_1 (input D, input CLK, input RESET_B, output reg Q);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule

module za_sch_dff (input D, input CLK, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule

module za_sch_dffr (input D, input CLK, input RESET_B, output reg Q);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;
endmodule

module za_sch_dffs (input D, input CLK, input SET_B, output reg Q);
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else Q <= D;
endmodule
