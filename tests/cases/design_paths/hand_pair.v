// Two hand cells on a bus

module hand_pair(a, b, y);
  input [1:0] a;
  input b;
  output [1:0] y;
  wire n1;

  hand_inv u1 (.A(a[0]), .Y(n1));
  hand_nand2 u2 (.A(n1), .B(b), .Y(y[0]));
  hand_nand2 u3 (.A(a[1]), .B(n1), .Y(y[1]));
endmodule
