// Wacor's small mapping design (issue 8): a 4-bit adder, a window comparator and a
// two-input sorter, written as ordinary RTL (no cell is instantiated here).
// Yosys maps it onto the cells of each written Liberty (wacor/signoff/tools/synth.py)
// and proves the mapped netlist equivalent to this source. Onto the six hd cells of
// issue 8 it needs every one (measured, tt): xor2 for the sum bits, a21oi in the
// carry and a > b chains, o22ai in the window comparator, mux2 to pick the larger and
// the smaller input, nand3 and inv throughout. Onto the six hdll cells (issue 10) too,
// each with all inputs on distinct nets (measured, Wacor's hdll tt and ep Liberty and
// tests/cases/hdll_six_tt.lib: 26 inv, 12 nand3 (4 untied), 10 a21oi, 8 xor2,
// 7 mux2, 5 o22ai).
module addcmp4 (a, b, lo, hi, s, cout, inrange, mx, mn);
  input  [3:0] a, b, lo, hi;
  output [3:0] s, mx, mn;
  output       cout, inrange;

  assign {cout, s} = a + b;
  assign inrange = (a >= lo) && (a <= hi);
  assign mx = (a > b) ? a : b;
  assign mn = (a > b) ? b : a;
endmodule
