// Design that instantiates a cell the library lacks

module left_out(a, b, y);
  input a, b;
  output y;

  tiny_xor2 u_xor (.A(a), .B(b), .Y(y));
endmodule
