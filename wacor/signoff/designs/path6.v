// Wacor sign-off path: six stages (nand3_1, inv_8) x 3 from port `din` to port `dout`.
// The nand3 side inputs B and C come from ports `en_b` and `en_c`, held at the
// non-controlling level (1) by the SDC's set_case_analysis.
module path6 (din, en_b, en_c, dout);
  input din;
  input en_b;
  input en_c;
  output dout;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__nand3_1 u1 (.A(din), .B(en_b), .C(en_c), .Y(n1));
  sky130_fd_sc_hd__inv_8   u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__nand3_1 u3 (.A(n2), .B(en_b), .C(en_c), .Y(n3));
  sky130_fd_sc_hd__inv_8   u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__nand3_1 u5 (.A(n4), .B(en_b), .C(en_c), .Y(n5));
  sky130_fd_sc_hd__inv_8   u6 (.A(n5), .Y(dout));
endmodule
