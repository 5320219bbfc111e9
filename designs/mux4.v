// Four-to-one multiplexer tree

module mux4(d, s, y);
  input [3:0] d;
  input [1:0] s;
  output y;

  wire low, high;

  // select within each pair, then between the pairs
  assign low = s[0] ? d[1] : d[0];
  assign high = s[0] ? d[3] : d[2];
  assign y = s[1] ? high : low;
endmodule
