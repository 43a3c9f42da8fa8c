// Three-state drivers onto sg13g2_ebufn_2, whose enable is active low.
module \$_TBUF_ (input A, input E, output Y);
  sg13g2_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
