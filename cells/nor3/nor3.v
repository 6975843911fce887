// nor3: Y = !(A | B | C)
`timescale 1ns / 1ps
module nor3 (input A, input B, input C, output Y);
  assign Y = ~(A | B | C);
  specify
    (A => Y) = (0.05, 0.05);
    (B => Y) = (0.05, 0.05);
    (C => Y) = (0.05, 0.05);
  endspecify
endmodule
