// The first inverter's output is left open, as Yosys may leave an unused output.
module open_output(a, b, y);
  input a, b;
  output y;
  sg13g2_inv_1 u1 (.A(a));
  sg13g2_inv_1 u2 (.A(b), .Y(y));
endmodule
