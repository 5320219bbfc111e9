// Case design of the views-agree tests

module tiny(a, b, c, s, en_b, y, w, z);
  input a, b, c, s, en_b;
  output y, w, z;
  wire n1, n2, n3;

  tiny_inv u_inv (.A(a), .Y(n1));
  tiny_nand2 u_nand (.A(n1), .B(b), .Y(n2));
  tiny_aoi21 u_aoi (.A1(n2), .A2(c), .B1(b), .Y(n3));
  tiny_mux2i u_mux (.A0(n3), .A1(n1), .S(s), .Y(y));
  tiny_ebuf u_ebuf (.A(n2), .TE_B(en_b), .Z(z));
  tiny_inv u_out (.A(n3), .Y(w));
endmodule
