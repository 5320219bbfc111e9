// Every input vector of {{ design }} against its mapped netlist

`timescale 1ns / 1ps
module testbench;
  reg [{{ width - 1 }}:0] vector;
  wire [{{ output_width - 1 }}:0] expected, found;
  integer count, mismatches;

  {{ design }} reference (
{%- for port in ports %}
    .{{ port.name }}({{ port.net }}{{ port.bits }}){{ "," if not loop.last }}
{%- endfor %}
  );
  {{ design }}__mapped mapped (
{%- for port in ports %}
    .{{ port.name }}({{ port.net.replace("expected", "found") }}{{ port.bits }}){{ "," if not loop.last }}
{%- endfor %}
  );

  // apply each vector, then compare with four-state equality so that z and x count
  initial begin
    mismatches = 0;
    for (count = 0; count < {{ 2 ** width }}; count = count + 1) begin
      vector = count;
      #1;
      if (found !== expected) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("osocvgen: mismatch at %b: expected %b, found %b", vector, expected, found);
      end
    end
    $display("osocvgen: %0d vectors, %0d mismatches", count, mismatches);
    $finish;
  end
endmodule
