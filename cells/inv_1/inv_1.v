// inv_1: Y = !A
`timescale 1ns / 1ps
module inv_1 (input A, output Y);
  assign Y = ~A;
  specify
    (A => Y) = (0.112, 0.087);
  endspecify
endmodule
