// A NOR gate that the library does not hold.
module missing_cell(a, b, y);
  input a, b;
  output y;
  sg13g2_nor2_1 u1 (.A(a), .B(b), .Y(y));
endmodule
