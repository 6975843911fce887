// nand2: Y = !(A & B)
`timescale 1ns / 1ps
module nand2 (input A, input B, output Y);
  assign Y = ~(A & B);
  specify
    (A => Y) = (0.124, 0.117);
    (B => Y) = (0.117, 0.118);
  endspecify
endmodule
