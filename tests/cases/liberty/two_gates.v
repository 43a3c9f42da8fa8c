module two_gates (a, b, c, y, z);
  input a, b, c;
  output y, z;
  sg13g2_inv_1 inverter (.A(a), .Y(y));
  sg13g2_nand2_1 nand (.A(b), .B(c), .Y(z));
endmodule
