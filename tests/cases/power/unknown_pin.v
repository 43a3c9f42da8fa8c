// The inverter is connected on a pin C that it does not have.
module unknown_pin(a, y);
  input a;
  output y;
  sg13g2_inv_1 u1 (.A(a), .C(a), .Y(y));
endmodule
