// csc1_cmos: Y = !(A0 | A1 & (B0 | B1 & CI)), the complement of the carry out, in static CMOS
// (AOI21, inverter, AOI21).  Correct for every input; the lab verifies it on the same valid
// domain as csc1 (A0 <= A1 and B0 <= B1).
`timescale 1ns / 1ps
module csc1_cmos (input A0, input A1, input B0, input B1, input CI, output Y);
  assign Y = ~(A0 | (A1 & (B0 | (B1 & CI))));
  specify
    (A0 => Y) = (0.171, 0.098);
    (A1 => Y) = (0.201, 0.146);
    (B0 => Y) = (0.312, 0.227);
    (B1 => Y) = (0.344, 0.270);
    (CI => Y) = (0.330, 0.271);
  endspecify
endmodule
