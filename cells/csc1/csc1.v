// csc1 (CS-C1): Y = !(A0 | A1 & (B0 | B1 & CI)), the complement of the carry out.
// Defined on the valid domain A0 <= A1 and B0 <= B1 only: A0=1,A1=0 and B0=1,B1=0 never happen,
// and the branch-based cell has no branches for them, so the model gives x there.
`timescale 1ns / 1ps
module csc1 (input A0, input A1, input B0, input B1, input CI, output Y);
  assign Y = ((A0 & ~A1) | (B0 & ~B1)) ? 1'bx : ~(A0 | (A1 & (B0 | (B1 & CI))));
  specify
    (A0 => Y) = (0.424, 0.151);
    (A1 => Y) = (0.168, 0.274);
    (B0 => Y) = (0.436, 0.228);
    (B1 => Y) = (0.315, 0.272);
    (CI => Y) = (0.405, 0.274);
  endspecify
endmodule
