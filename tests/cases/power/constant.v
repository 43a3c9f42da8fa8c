// One output is tied low.
module constant(a, b, y, z);
  input a, b;
  output y, z;
  assign y = ~(a & b);
  assign z = 1'b0;
endmodule
