// A bus port, which the reader of mapped netlists does not take.
module garbled(a, y);
  input [1:0] a;
  output y;
  sg13g2_nand2_1 u1 (.A(a[0]), .B(a[1]), .Y(y));
endmodule
