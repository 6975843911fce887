// maj3i_bbl: Y = !(A&B | B&C | A&C), inverting majority (the kit's maj3 is non-inverting)
`timescale 1ns / 1ps
module maj3i_bbl (input A, input B, input C, output Y);
  assign Y = ~((A & B) | (B & C) | (A & C));
  specify
    (A => Y) = (0.391, 0.192);
    (B => Y) = (0.386, 0.183);
    (C => Y) = (0.362, 0.180);
  endspecify
endmodule
