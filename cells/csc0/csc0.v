// csc0 (CS-C0): Y = !(C0 | C1 & CI), the complement of the carry out.
// Defined on the valid domain C0 <= C1 only: C0=1, C1=0 never happens, and the branch-based cell
// has no branch for it (both networks conduct), so the model gives x there.
`timescale 1ns / 1ps
module csc0 (input C0, input C1, input CI, output Y);
  assign Y = (C0 & ~C1) ? 1'bx : ~(C0 | (C1 & CI));
  specify
    (C0 => Y) = (0.207, 0.094);
    (C1 => Y) = (0.122, 0.132);
    (CI => Y) = (0.217, 0.131);
  endspecify
endmodule
