// tiny_inv model

module tiny_inv (Y, A);
  output Y;
  input A;

  assign Y = (!A);
endmodule
