// ha_cmos: half adder, true outputs: SUM = A ^ B, COUT = A & B
`timescale 1ns / 1ps
module ha_cmos (input A, input B, output SUM, output COUT);
  assign SUM = A ^ B;
  assign COUT = A & B;
  specify
    (A => SUM) = (0.288, 0.255);
    (B => SUM) = (0.291, 0.243);
    (A => COUT) = (0.231, 0.201);
    (B => COUT) = (0.233, 0.194);
  endspecify
endmodule
