/* tiny_states: a two-state cell as the Liberty writer writes it, for the off-grid point tests */
library ("tiny_states") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("tiny_mux_Y") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.004, 0.02");
  }
  lu_table_template ("tiny_mux_Y_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.004, 0.012, 0.02");
  }
  cell ("tiny_mux") {
    pin ("A0") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("S") {
      direction : input;
      capacitance : 0.003;
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&S) | (!A0&!S)";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!S) | (A1&S)";
        cell_rise ("tiny_mux_Y") {
          values ("0.01, 0.02, 0.07", "0.03, 0.045, 0.1", "0.12, 0.15, 0.26");
        }
        cell_fall ("tiny_mux_Y_1") {
          values ("0.011, 0.021, 0.05, 0.071", "0.031, 0.046, 0.08, 0.101", "0.121, 0.151, 0.2, 0.261");
        }
        rise_transition ("tiny_mux_Y") {
          values ("0.008, 0.02, 0.09", "0.02, 0.03, 0.1", "0.09, 0.1, 0.18");
        }
        fall_transition ("tiny_mux_Y") {
          values ("0.007, 0.018, 0.08", "0.018, 0.028, 0.09", "0.08, 0.09, 0.16");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!S";
        cell_rise ("tiny_mux_Y") {
          values ("0.02, 0.03, 0.08", "0.04, 0.055, 0.11", "0.13, 0.16, 0.27");
        }
        cell_fall ("tiny_mux_Y") {
          values ("0.012, 0.022, 0.072", "0.032, 0.047, 0.102", "0.122, 0.152, 0.262");
        }
        rise_transition ("tiny_mux_Y") {
          values ("0.008, 0.02, 0.09", "0.02, 0.03, 0.1", "0.09, 0.1, 0.18");
        }
        fall_transition ("tiny_mux_Y") {
          values ("0.007, 0.018, 0.08", "0.018, 0.028, 0.09", "0.08, 0.09, 0.16");
        }
      }
    }
  }
}
