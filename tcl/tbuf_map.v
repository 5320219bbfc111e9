// Three-state buffer onto ebufn_2

module \$_TBUF_ (A, E, Y);
  input A, E;
  output Y;

  wire enable_low;

  // ebufn_2 drives Z while TE_B is low
  \$_NOT_ invert (.A(E), .Y(enable_low));
  sky130_fd_sc_hd__ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_low), .Z(Y));
endmodule
