// A tree of the library's cells in which no input reaches one cell by two paths.
module leakage_mix (a1, a2, b1, b2, c1, x0, x1, n0, n1, r0, r1, r2, s0, s1, d, en_b, z);
  input a1, a2, b1, b2, c1, x0, x1, n0, n1, r0, r1, r2, s0, s1, d, en_b;
  output z;

  wire aoi = ~((a1 & a2) | (b1 & b2) | c1);
  wire xn = ~(x0 ^ x1);
  wire na = ~(n0 & n1);
  wire no = ~(r0 | r1 | r2 | na);

  // ABC builds a 4:1 mux from smaller cells, which costs less area, so it is placed here
  wire m;
  sg13g2_mux4_1 mux (.A0(aoi), .A1(xn), .A2(no), .A3(d), .S0(s0), .S1(s1), .X(m));

  assign z = en_b ? 1'bz : ~m;
endmodule
