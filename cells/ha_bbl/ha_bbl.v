// ha_bbl: half adder, true outputs: SUM = A ^ B, COUT = A & B
`timescale 1ns / 1ps
module ha_bbl (input A, input B, output SUM, output COUT);
  assign SUM = A ^ B;
  assign COUT = A & B;
  specify
    (A => SUM) = (0.336, 0.242);
    (B => SUM) = (0.358, 0.247);
    (A => COUT) = (0.324, 0.189);
    (B => COUT) = (0.338, 0.195);
  endspecify
endmodule
