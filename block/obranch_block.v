// obranch_block: a 4-bit carry-select adder built from the obranch cells, plus one instance of
// every other logic cell, to place, route and check the library in a real block.
//
// Lower half (bits 0-1): ripple-carry from cin.  Upper half (bits 2-3): computed twice, for a
// carry-in of 0 and of 1; the lower half's carry c2 selects the sums (nand2 muxes) and the
// carry-select box csc0 merges the two carries (its output is the complement of the carry).
// A full adder is two half adders for the sum and an inverting majority voter for the carry.
module obranch_block (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  output [3:0] s,
  output       cout,
  output [5:0] x   // the other cells, each on a port of its own
);
  // ---- lower half: ripple from cin
  wire p0, c1, c1_n, p1, c2, c2_n, g0, g1_unused, k0, k1;
  ha_bbl  fa0_h1 (.A(a[0]), .B(b[0]), .SUM(p0), .COUT(g0));
  ha_bbl  fa0_h2 (.A(p0), .B(cin), .SUM(s[0]), .COUT(k0));
  maj3i_bbl fa0_m (.A(a[0]), .B(b[0]), .C(cin), .Y(c1_n));
  inv_1   fa0_i  (.A(c1_n), .Y(c1));
  ha_bbl  fa1_h1 (.A(a[1]), .B(b[1]), .SUM(p1), .COUT(g1_unused));
  ha_bbl  fa1_h2 (.A(p1), .B(c1), .SUM(s[1]), .COUT(k1));
  maj3i_bbl fa1_m (.A(a[1]), .B(b[1]), .C(c1), .Y(c2_n));
  inv_1   fa1_i  (.A(c2_n), .Y(c2));

  // ---- upper half, bit 2: carry-in 0 -> s2_0 = a^b, c3_0 = a&b; carry-in 1 -> s2_1 = !(a^b), c3_1 = a|b
  wire s2_0, s2_1, c3_0, c3_1, a2_n, b2_n;
  ha_bbl  u2_h (.A(a[2]), .B(b[2]), .SUM(s2_0), .COUT(c3_0));
  inv_1   u2_i (.A(s2_0), .Y(s2_1));
  inv_1   u2_an (.A(a[2]), .Y(a2_n));
  inv_1   u2_bn (.A(b[2]), .Y(b2_n));
  nand2   u2_or (.A(a2_n), .B(b2_n), .Y(c3_1));

  // ---- upper half, bit 3, once per carry-in
  wire p3, p3_g, s3_0, s3_1, c4_0_n, c4_1_n, c4_0, c4_1, k3a, k3b;
  ha_bbl  u3_h  (.A(a[3]), .B(b[3]), .SUM(p3), .COUT(p3_g));
  ha_bbl  u3_h0 (.A(p3), .B(c3_0), .SUM(s3_0), .COUT(k3a));
  ha_bbl  u3_h1 (.A(p3), .B(c3_1), .SUM(s3_1), .COUT(k3b));
  maj3i_bbl u3_m0 (.A(a[3]), .B(b[3]), .C(c3_0), .Y(c4_0_n));
  maj3i_bbl u3_m1 (.A(a[3]), .B(b[3]), .C(c3_1), .Y(c4_1_n));
  inv_1   u3_i0 (.A(c4_0_n), .Y(c4_0));
  inv_1   u3_i1 (.A(c4_1_n), .Y(c4_1));

  // ---- select: s = c2 ? s_1 : s_0 as nand2(nand2(s_0, !c2), nand2(s_1, c2)); carry by CS-C0
  wire c2_b, m2a, m2b, m3a, m3b, cout_n;
  inv_1   sel_i (.A(c2), .Y(c2_b));
  nand2   m2_0 (.A(s2_0), .B(c2_b), .Y(m2a));
  nand2   m2_1 (.A(s2_1), .B(c2), .Y(m2b));
  nand2   m2_o (.A(m2a), .B(m2b), .Y(s[2]));
  nand2   m3_0 (.A(s3_0), .B(c2_b), .Y(m3a));
  nand2   m3_1 (.A(s3_1), .B(c2), .Y(m3b));
  nand2   m3_o (.A(m3a), .B(m3b), .Y(s[3]));
  csc0    cs    (.C0(c4_0), .C1(c4_1), .CI(c2), .Y(cout_n));
  inv_4   co    (.A(cout_n), .Y(cout));

  // ---- every other cell once, on inputs within its valid domain (C0 <= C1, A0 <= A1, B0 <= B1)
  wire p0_or, a0_n, b0_n, hs, hc;
  inv_1   o_an (.A(a[0]), .Y(a0_n));
  inv_1   o_bn (.A(b[0]), .Y(b0_n));
  nand2   o_or (.A(a0_n), .B(b0_n), .Y(p0_or));       // a0 | b0 >= g0 = a0 & b0
  csc0_cmos o_cs0 (.C0(c4_0), .C1(c4_1), .CI(c2), .Y(x[0]));
  csc1    o_cs1 (.A0(c4_0), .A1(c4_1), .B0(g0), .B1(p0_or), .CI(cin), .Y(x[1]));
  csc1_cmos o_cs1c (.A0(c4_0), .A1(c4_1), .B0(g0), .B1(p0_or), .CI(cin), .Y(x[2]));
  maj3i_mirror o_mir (.A(a[1]), .B(b[1]), .C(c1), .Y(x[3]));
  nor3    o_nor (.A(a[3]), .B(b[3]), .C(cin), .Y(x[4]));
  ha_cmos o_ha  (.A(a[1]), .B(b[2]), .SUM(hs), .COUT(hc));
  nand2   o_hx  (.A(hs), .B(a[0]), .Y(x[5]));
endmodule
