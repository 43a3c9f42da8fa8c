// Two inputs declared without a comma between them.
module unreadable(a, b, y);
  input a b;
  output y;
  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(y));
endmodule
