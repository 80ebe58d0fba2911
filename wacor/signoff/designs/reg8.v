// The design wacor/signoff/pathdesign.py builds as REG8 (every cell held) must equal
// this file token for token (tests/test_pathdesign.py). The path check runs the
// generated Verilog (written into its run folder), not this file.
// Wacor sign-off path, register to register: a launch dfxtp_1 (u0, D from port `din`,
// clocked by port `clk`), its Q through the eight stages of path8 (nand3_1 A, inv_8,
// a21oi_1 B1, o22ai_1 A1, mux2_1 A0 (u5) and S (u6), xor2_1 A with B held (u7) and B
// with A held (u8)) into a capture dfxtp_1 (u9) whose Q drives port `dout`.
// The stage order is path8's, for path8's reasons (inv_8 after nand3_1: driven by the
// weak xor2_1 its input ramp fell between the x8 inverter's grid slews where OpenSTA's
// interpolation misses ngspice); the flop's Q drives nand3_1 A, a small load.
// Every side input comes from its own port `c_<inst>_<pin>`, held at a constant by the
// SDC's set_case_analysis (wacor/signoff/pathdesign.py STAGES names the levels, path8's).
module reg8 (clk, din, c_u1_b, c_u1_c, c_u3_a1, c_u3_a2, c_u4_a2, c_u4_b1, c_u4_b2,
             c_u5_a1, c_u5_s, c_u6_a0, c_u6_a1, c_u7_b, c_u8_a, dout);
  input clk;
  input din;
  input c_u1_b;
  input c_u1_c;
  input c_u3_a1;
  input c_u3_a2;
  input c_u4_a2;
  input c_u4_b1;
  input c_u4_b2;
  input c_u5_a1;
  input c_u5_s;
  input c_u6_a0;
  input c_u6_a1;
  input c_u7_b;
  input c_u8_a;
  output dout;
  wire q0, n1, n2, n3, n4, n5, n6, n7, n8;
  sky130_fd_sc_hd__dfxtp_1 u0 (.CLK(clk), .D(din), .Q(q0));
  sky130_fd_sc_hd__nand3_1 u1 (.A(q0), .B(c_u1_b), .C(c_u1_c), .Y(n1));
  sky130_fd_sc_hd__inv_8   u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__a21oi_1 u3 (.A1(c_u3_a1), .A2(c_u3_a2), .B1(n2), .Y(n3));
  sky130_fd_sc_hd__o22ai_1 u4 (.A1(n3), .A2(c_u4_a2), .B1(c_u4_b1), .B2(c_u4_b2), .Y(n4));
  sky130_fd_sc_hd__mux2_1  u5 (.A0(n4), .A1(c_u5_a1), .S(c_u5_s), .X(n5));
  sky130_fd_sc_hd__mux2_1  u6 (.A0(c_u6_a0), .A1(c_u6_a1), .S(n5), .X(n6));
  sky130_fd_sc_hd__xor2_1  u7 (.A(n6), .B(c_u7_b), .X(n7));
  sky130_fd_sc_hd__xor2_1  u8 (.A(c_u8_a), .B(n7), .X(n8));
  sky130_fd_sc_hd__dfxtp_1 u9 (.CLK(clk), .D(n8), .Q(dout));
endmodule
