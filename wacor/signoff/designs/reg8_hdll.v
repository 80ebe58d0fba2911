// The design wacor/signoff/pathdesign.py builds as REG8_HDLL (every cell held) must equal
// this file token for token (tests/test_pathdesign.py). The path check runs the
// generated Verilog (written into its run folder), not this file.
// Wacor sign-off path, register to register, in the hdll twins (issue #10): a launch
// sdfxtp_1 (u0, D from port `din`, clocked by port `clk`), its Q through path8's eight
// stages in hdll cells (nand3_1 A, inv_8, a21oi_1 B1, o22ai_1 A1, mux2_1 A0 (u5) and S
// (u6), xor2_1 A with B held (u7) and B with A held (u8)) into a capture sdfxtp_1 (u9)
// whose Q drives port `dout`.
// sdfxtp_1 is the scan flop, hd dfxtp_1's twin: next_state (D&!SCE) | (SCD&SCE). Each
// flop's SCE and SCD come from ports of their own, held by the SDC's set_case_analysis
// (SCE = 0: the D flop; SCD at a fixed level), as every side input of the stages
// (`c_<inst>_<pin>`; wacor/signoff/pathdesign.py STAGES, FLOPS name the levels). The held
// levels choose the `when` group of CLK->Q each flop is timed with.
module reg8_hdll (clk, din, c_u0_scd, c_u0_sce, c_u1_b, c_u1_c, c_u3_a1, c_u3_a2, c_u4_a2,
                  c_u4_b1, c_u4_b2, c_u5_a1, c_u5_s, c_u6_a0, c_u6_a1, c_u7_b, c_u8_a,
                  c_u9_scd, c_u9_sce, dout);
  input clk;
  input din;
  input c_u0_scd;
  input c_u0_sce;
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
  input c_u9_scd;
  input c_u9_sce;
  output dout;
  wire q0, n1, n2, n3, n4, n5, n6, n7, n8;
  sky130_fd_sc_hdll__sdfxtp_1 u0 (.CLK(clk), .D(din), .SCD(c_u0_scd), .SCE(c_u0_sce), .Q(q0));
  sky130_fd_sc_hdll__nand3_1  u1 (.A(q0), .B(c_u1_b), .C(c_u1_c), .Y(n1));
  sky130_fd_sc_hdll__inv_8    u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hdll__a21oi_1  u3 (.A1(c_u3_a1), .A2(c_u3_a2), .B1(n2), .Y(n3));
  sky130_fd_sc_hdll__o22ai_1  u4 (.A1(n3), .A2(c_u4_a2), .B1(c_u4_b1), .B2(c_u4_b2), .Y(n4));
  sky130_fd_sc_hdll__mux2_1   u5 (.A0(n4), .A1(c_u5_a1), .S(c_u5_s), .X(n5));
  sky130_fd_sc_hdll__mux2_1   u6 (.A0(c_u6_a0), .A1(c_u6_a1), .S(n5), .X(n6));
  sky130_fd_sc_hdll__xor2_1   u7 (.A(n6), .B(c_u7_b), .X(n7));
  sky130_fd_sc_hdll__xor2_1   u8 (.A(c_u8_a), .B(n7), .X(n8));
  sky130_fd_sc_hdll__sdfxtp_1 u9 (.CLK(clk), .D(n8), .SCD(c_u9_scd), .SCE(c_u9_sce), .Q(dout));
endmodule
