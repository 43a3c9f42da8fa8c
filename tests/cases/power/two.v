// A NAND gate driving an inverter.
module two(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n;
  sg13g2_nand2_1 u1 (
    .A(a),
    .B(b),
    .Y(n)
  );
  sg13g2_inv_1 u2 (
    .A(n),
    .Y(y)
  );
endmodule
