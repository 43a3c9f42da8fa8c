// The module is not closed.
module no_end(a, y);
  input a;
  output y;
  sg13g2_inv_1 u1 (.A(a), .Y(y));
