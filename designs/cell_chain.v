// Every library cell in one small structural netlist

module cell_chain(a, b, c, d, e, enable_b, y1, y2, z, sum, carry);
  input a, b, c, d, e, enable_b;
  output y1, y2, z, sum, carry;

  wire n1, n2, n3, n4, n5;

  // instantiate the cells ABC leaves out, so that their arcs reach the SDF
  sky130_fd_sc_hd__clkinv_8 u_inv (.A(a), .Y(n1));
  sky130_fd_sc_hd__buf_1 u_buf (.A(n1), .X(n2));
  sky130_fd_sc_hd__o311ai_4 u_oai (.A1(n2), .A2(b), .A3(c), .B1(d), .C1(e), .Y(n3));
  sky130_fd_sc_hd__a2bb2o_1 u_ao (.A1_N(n3), .A2_N(b), .B1(c), .B2(d), .X(n4));
  sky130_fd_sc_hd__fa_1 u_fa (.A(n4), .B(n3), .CIN(n2), .SUM(sum), .COUT(carry));
  sky130_fd_sc_hd__nand2_1 u_nand (.A(n4), .B(e), .Y(n5));
  sky130_fd_sc_hd__mux2i_2 u_mux (.A0(n5), .A1(n1), .S(n3), .Y(y1));
  sky130_fd_sc_hd__ebufn_2 u_tri (.A(n5), .TE_B(enable_b), .Z(z));
  sky130_fd_sc_hd__clkinv_8 u_inv2 (.A(n5), .Y(y2));
endmodule
