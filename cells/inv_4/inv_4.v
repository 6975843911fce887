// inv_4: Y = !A
`timescale 1ns / 1ps
module inv_4 (input A, output Y);
  assign Y = ~A;
  specify
    (A => Y) = (0.110, 0.085);
  endspecify
endmodule
