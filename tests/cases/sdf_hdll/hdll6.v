// Written for Wacor's hdll SDF tests (tests/test_sdf_hdll.py): one instance of each of
// the six combinational hdll cells, on a path xor2 -> mux2 S -> a21oi B1 -> o22ai A1
// -> nand3 A -> inv_8 (the groups of one sense under several `when`: mux2 A0 x2,
// a21oi B1 x3, o22ai A1 x3).
module hdll6 (a, b, c, d, e, y);
  input a, b, c, d, e;
  output y;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hdll__xor2_1  x1 (.A(a), .B(b), .X(n1));
  sky130_fd_sc_hdll__mux2_1  m1 (.A0(c), .A1(d), .S(n1), .X(n2));
  sky130_fd_sc_hdll__a21oi_1 g1 (.A1(c), .A2(d), .B1(n2), .Y(n3));
  sky130_fd_sc_hdll__o22ai_1 o1 (.A1(n3), .A2(a), .B1(b), .B2(e), .Y(n4));
  sky130_fd_sc_hdll__nand3_1 n1i (.A(n4), .B(c), .C(e), .Y(n5));
  sky130_fd_sc_hdll__inv_8   i1 (.A(n5), .Y(y));
endmodule
