// A small function for Yosys/ABC to map onto the obranch library (tests/test_08_views.py).
module logic (input a, input b, input c, input d, output y, output z);
  assign y = ~((a & b) | (c & d));
  assign z = ~(a | b | c) & d;
endmodule
