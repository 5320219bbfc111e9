// Three-state case whose enable pin has unequal min and max slews

module minmax(a, b, d, z);
  input a, b, d;
  output z;
  wire enable_b;

  tiny_nand2 u_nand (.A(a), .B(b), .Y(enable_b));
  tiny_ebuf u_ebuf (.A(d), .TE_B(enable_b), .Z(z));
endmodule
