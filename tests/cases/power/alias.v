// The output port is assigned from an internal net, as Yosys writes it.
module alias(a, b, y);
  input a, b;
  output y;
  wire n, m;
  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(n));
  assign m = n;
  sg13g2_inv_1 u2 (.A(m), .Y(y));
endmodule
