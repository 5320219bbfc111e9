/* left-out ebufn_2: Z's capacitance apart from the build's values, for the three-state checks' left-out file tests */
library ("left_out_tt") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 11.26;
    pin ("A") {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0016;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0034;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0031;
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      capacitance : 0.0051;
      rise_capacitance : 0.0051;
      fall_capacitance : 0.0047;
    }
  }
}
