// csc0_cmos: Y = !(C0 | C1 & CI), the complement of the carry out, in static CMOS (AOI21).
// Correct for every input; the lab verifies it on the same valid domain as csc0 (C0 <= C1).
`timescale 1ns / 1ps
module csc0_cmos (input C0, input C1, input CI, output Y);
  assign Y = ~(C0 | (C1 & CI));
  specify
    (C0 => Y) = (0.197, 0.091);
    (C1 => Y) = (0.200, 0.130);
    (CI => Y) = (0.214, 0.129);
  endspecify
endmodule
