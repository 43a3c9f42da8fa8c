// Net n drives the inverter but nothing drives n.
module undriven(y);
  output y;
  wire n;
  sg13g2_inv_1 u1 (.A(n), .Y(y));
endmodule
