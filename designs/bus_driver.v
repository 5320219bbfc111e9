// Three-state bus driver

module bus_driver(a, b, enable, bus);
  input [3:0] a, b;
  input enable;
  output [3:0] bus;

  // drive a xor b onto the bus while enable is high
  assign bus = enable ? a ^ b : 4'bz;
endmodule
