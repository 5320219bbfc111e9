// One clkinv_8 driving four clkinv_8

module clkinv_fanout(in, y0, y1, y2, y3);
  input in;
  output y0, y1, y2, y3;

  wire n1;

  // the driver and its four receivers
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(y0));
  sky130_fd_sc_hd__clkinv_8 u3 (.A(n1), .Y(y1));
  sky130_fd_sc_hd__clkinv_8 u4 (.A(n1), .Y(y2));
  sky130_fd_sc_hd__clkinv_8 u5 (.A(n1), .Y(y3));
endmodule
