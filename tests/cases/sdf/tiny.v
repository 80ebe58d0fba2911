// Written for Wacor's SDF tests: one instance of each cell of tiny.lib.
module tiny (a, b, s, y);
  input a, b, s;
  output y;
  wire n1, n2;
  tiny_xor2 x1 (.A(a), .B(b), .X(n1));
  tiny_mux2 m1 (.A0(n1), .A1(b), .S(s), .X(n2));
  tiny_inv  i1 (.A(n2), .Y(y));
endmodule
