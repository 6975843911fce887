// csc1 (CS-C1): Y = !(A0 | A1 & (B0 | B1 & CI)), the complement of the carry out.
// Defined on the valid domain A0 <= A1 and B0 <= B1 only: A0=1,A1=0 and B0=1,B1=0 never happen,
// and the branch-based cell has no branches for them, so the model gives x there.
`timescale 1ns / 1ps
module csc1 (input A0, input A1, input B0, input B1, input CI, output Y);
  assign Y = ((A0 & ~A1) | (B0 & ~B1)) ? 1'bx : ~(A0 | (A1 & (B0 | (B1 & CI))));
  specify
    (A0 => Y) = (0.05, 0.05);
    (A1 => Y) = (0.05, 0.05);
    (B0 => Y) = (0.05, 0.05);
    (B1 => Y) = (0.05, 0.05);
    (CI => Y) = (0.05, 0.05);
  endspecify
endmodule
