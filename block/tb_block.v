// Exhaustive check of obranch_block's netlist (cells' Verilog models): all 512 (a, b, cin).
`timescale 1ns / 1ps
module tb_block;
  reg [3:0] a, b;
  reg cin;
  wire [3:0] s;
  wire cout;
  wire [5:0] x;
  integer i, errors, sum, c1, c40, c41, g0, p0;
  obranch_block dut (.a(a), .b(b), .cin(cin), .s(s), .cout(cout), .x(x));
  initial begin
    errors = 0;
    for (i = 0; i < 512; i = i + 1) begin
      {a, b, cin} = i;
      #5;
      // integers: no Verilog width truncation in the reference arithmetic
      sum = a + b + cin;
      c1 = (a[0] + b[0] + cin) / 2;
      c40 = (a / 4 + b / 4) / 4;
      c41 = (a / 4 + b / 4 + 1) / 4;
      g0 = a[0] & b[0];
      p0 = a[0] | b[0];
      if ({cout, s} !== sum[4:0] || x[0] !== !sum[4] || x[1] !== !(c40 | (c41 & (g0 | (p0 & cin))))
          || x[2] !== x[1] || x[3] !== !((a[1] & b[1]) | (a[1] & c1) | (b[1] & c1))
          || x[4] !== !(a[3] | b[3] | cin) || x[5] !== !((a[1] ^ b[2]) & a[0])) begin
        errors = errors + 1;
        if (errors < 5) $display("MISMATCH a=%d b=%d cin=%b: s=%d cout=%b x=%b", a, b, cin, s, cout, x);
      end
    end
    $display("OBRANCH-BLOCK %0d vectors, %0d errors", i, errors);
    $finish;
  end
endmodule
