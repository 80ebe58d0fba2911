// Wacor's small sequential design (issue 9): a 4-bit up/down counter with load, a
// 4-bit LFSR (feedback r[3] ^ r[2]: all 15 non-zero states from any non-zero seed)
// with load, and a registered flag q >= r, written as ordinary RTL clocked on the
// rising edge of clk with a synchronous reset that reaches every register (no cell is
// instantiated here, no register has an initial value). Every register is an output,
// so the outputs show the whole state. Yosys maps it with dfflibmap onto the library's
// D flop and its logic onto the other cells (wacor/signoff/tools/synth.py) and proves
// it from every initial state after one reset edge. Onto the seven hd cells of issue 9
// it uses every one with all inputs on distinct nets (measured, kit tt Liberty: 9
// dfxtp, 22 inv, 20 nand3, 12 a21oi, 5 xor2, 4 mux2, 1 o22ai).
module cntlfsr4 (clk, rst, load, up, d, q, r, hit);
  input        clk, rst, load, up;
  input  [3:0] d;
  output reg [3:0] q, r;
  output reg       hit;

  always @(posedge clk) begin
    if (rst) q <= 4'd0;
    else if (load) q <= d;
    else if (up) q <= q + 4'd1;
    else q <= q - 4'd1;

    if (rst) r <= 4'b0001;
    else if (load) r <= d;
    else r <= {r[2:0], r[3] ^ r[2]};

    if (rst) hit <= 1'b0;
    else hit <= q >= r;
  end
endmodule
