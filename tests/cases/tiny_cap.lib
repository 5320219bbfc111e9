/* tiny_cap: one inverter whose input capacitance differs by edge, for the pin capacitance check tests */
library ("tiny_cap") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell ("tiny_inv") {
    area : 3.7536;
    pin ("A") {
      direction : input;
      capacitance : 0.0023;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0021;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
    }
  }
}
