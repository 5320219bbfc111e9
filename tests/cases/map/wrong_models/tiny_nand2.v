// tiny_nand2 model with the function of a NOR

module tiny_nand2 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = !(A | B);
endmodule
