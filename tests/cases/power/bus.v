// A two-bit input port.
module bus(a, y);
  input [1:0] a;
  output y;
  assign y = ~(a[0] & a[1]);
endmodule
