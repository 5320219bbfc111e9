// Three-state bus beside a cell the library lacks

(* blackbox *)
module tiny_xor2(A, B, Y);
  input A, B;
  output Y;
endmodule

module left_out_bus(a, b, enable, y, bus);
  input a, b, enable;
  output y, bus;

  tiny_xor2 u_xor (.A(a), .B(b), .Y(y));
  assign bus = enable ? a : 1'bz;
endmodule
