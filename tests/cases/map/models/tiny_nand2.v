// tiny_nand2 model

module tiny_nand2 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = !(A & B);
endmodule
