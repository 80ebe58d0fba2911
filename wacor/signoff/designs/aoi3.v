// Wacor's small mapping design: a 3-input and-or-invert function and its and-part.
// Yosys maps it onto a written Liberty's cells (nand3, inv, later a21oi, o22ai,
// mux2, xor2) and proves the mapped netlist equivalent to this source.
module aoi3 (a, b, c, d, e, y, z);
  input a, b, c, d, e;
  output y, z;
  assign y = ~((a & b & c) | (d & e));
  assign z = ~(a & b & c);
endmodule
