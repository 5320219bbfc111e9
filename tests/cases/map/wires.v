// Outputs wired straight to inputs

module wires(a, b, x, y);
  input a, b;
  output x, y;

  assign x = a;
  assign y = b;
endmodule
