// Input a reaches the NAND gate directly and through the inverter.
module reconverge(a, y);
  input a;
  output y;
  wire n;
  sg13g2_inv_1 u1 (.A(a), .Y(n));
  sg13g2_nand2_1 u2 (.A(a), .B(n), .Y(y));
endmodule
