// A three-state output drives an inverter.
module tristate_load(a, e, y);
  input a, e;
  output y;
  wire z;
  sg13g2_ebufn_2 u1 (.A(a), .TE_B(e), .Z(z));
  sg13g2_inv_1 u2 (.A(z), .Y(y));
endmodule
