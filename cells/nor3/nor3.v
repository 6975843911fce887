// nor3: Y = !(A | B | C)
`timescale 1ns / 1ps
module nor3 (input A, input B, input C, output Y);
  assign Y = ~(A | B | C);
  specify
    (A => Y) = (0.287, 0.101);
    (B => Y) = (0.279, 0.098);
    (C => Y) = (0.252, 0.092);
  endspecify
endmodule
