// Pin B of the NAND gate is left open.
module unconnected(a, y);
  input a;
  output y;
  sg13g2_nand2_1 u1 (.A(a), .Y(y));
endmodule
