// A register on the output.
module flip_flop(clk, a, b, q);
  input clk, a, b;
  output q;
  reg q;
  always @(posedge clk) q <= a & b;
endmodule
