// An instance of a cell that the kit does not have, ahead of a kit cell.
module unknown_cell(a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;
  sg13g2_nosuch_1 u1 (.A(a), .B(b), .Y(y));
  sg13g2_xnor2_1 u2 (.A(c), .B(d), .Y(z));
endmodule
