// maj3i_bbl: Y = !(A&B | B&C | A&C), inverting majority (the kit's maj3 is non-inverting)
`timescale 1ns / 1ps
module maj3i_bbl (input A, input B, input C, output Y);
  assign Y = ~((A & B) | (B & C) | (A & C));
  specify
    (A => Y) = (0.05, 0.05);
    (B => Y) = (0.05, 0.05);
    (C => Y) = (0.05, 0.05);
  endspecify
endmodule
