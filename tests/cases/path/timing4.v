// written by hand for tests/test_timing.py: four stages (nand3_1 / inv_8), the side
// inputs of both nand3s on port en (held at 1 by case analysis); parasitics in
// timing4_spef.txt
module timing4 (din, en, dout);
 input din;
 input en;
 output dout;

 wire n1;
 wire n2;
 wire n3;

 sky130_fd_sc_hd__nand3_1 u1 (.A(din), .B(en), .C(en), .Y(n1));
 sky130_fd_sc_hd__inv_8 u2 (.A(n1), .Y(n2));
 sky130_fd_sc_hd__nand3_1 u3 (.A(n2), .B(en), .C(en), .Y(n3));
 sky130_fd_sc_hd__inv_8 u4 (.A(n3), .Y(dout));
endmodule
