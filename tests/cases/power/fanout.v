// Input a feeds two gates whose outputs never meet, so every cell's inputs stay independent.
module fanout(a, b, y, z);
  input a, b;
  output y, z;
  sg13g2_inv_1 u1 (.A(a), .Y(y));
  sg13g2_nand2_1 u2 (.A(a), .B(b), .Y(z));
endmodule
