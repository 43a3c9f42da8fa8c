// One instance of a cell that neither the kit nor the library holds.
module nosuch_cell (a, y);
  input a;
  output y;

  sg13g2_nosuch_1 cell (.A(a), .Y(y));
endmodule
