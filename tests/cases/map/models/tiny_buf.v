// tiny_buf model

module tiny_buf (X, A);
  output X;
  input A;

  assign X = (A);
endmodule
