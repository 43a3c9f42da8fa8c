// Two inverters in a ring.
module loop(a, y);
  input a;
  output y;
  wire p, q;
  sg13g2_inv_1 u1 (.A(q), .Y(p));
  sg13g2_inv_1 u2 (.A(p), .Y(q));
  sg13g2_inv_1 u3 (.A(a), .Y(y));
endmodule
