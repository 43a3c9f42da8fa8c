// Two inverters drive net y.
module two_drivers(a, b, y);
  input a, b;
  output y;
  sg13g2_inv_1 u1 (.A(a), .Y(y));
  sg13g2_inv_1 u2 (.A(b), .Y(y));
endmodule
