// Three functions the kit maps to one cell each (sg13g2_nor2b_1, sg13g2_nand2b_1, sg13g2_nor4_1):
// a library that has the cells does the same (tests/test_synth.py).
module synth_bubbled (input a, input b, input c, input d, output y1, output y2, output y3);
  assign y1 = ~(a | ~b);
  assign y2 = ~(~a & b);
  assign y3 = ~(a | b | c | d);
endmodule
