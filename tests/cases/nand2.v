// Reference model of a 2-input NAND for the functional bench (module named after the kit cell).
module sg13g2_nand2_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = ~(A & B);
endmodule
