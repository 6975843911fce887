// maj3i_mirror: Y = !(A&B | B&C | A&C), inverting majority (the kit's maj3 is non-inverting)
`timescale 1ns / 1ps
module maj3i_mirror (input A, input B, input C, output Y);
  assign Y = ~((A & B) | (B & C) | (A & C));
  specify
    (A => Y) = (0.356, 0.168);
    (B => Y) = (0.357, 0.175);
    (C => Y) = (0.335, 0.167);
  endspecify
endmodule
