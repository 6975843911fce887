// A path through every lab-1 cell, for OpenSTA (tests/test_08_views.py).
module lab1_chain (input a, input b, input c, input d, output y);
  wire n1, n2, n3;
  inv_1 u1 (.A(a), .Y(n1));
  nand2 u2 (.A(n1), .B(b), .Y(n2));
  nor3 u3 (.A(n2), .B(c), .C(d), .Y(n3));
  inv_4 u4 (.A(n3), .Y(y));
endmodule
