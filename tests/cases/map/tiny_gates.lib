/* Inverter, NAND and buffer with made-up values */
library (tiny_gates) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (tiny_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.001, 0.05");
  }
  cell (tiny_inv) {
    area : 3.1;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) { values ("0.031, 0.274", "0.118, 0.392"); }
        cell_fall (tiny_2x2) { values ("0.022, 0.183", "0.097, 0.301"); }
        rise_transition (tiny_2x2) { values ("0.027, 0.412", "0.251, 0.538"); }
        fall_transition (tiny_2x2) { values ("0.019, 0.296", "0.203, 0.447"); }
      }
    }
  }
  cell (tiny_nand2) {
    area : 3.8;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) { values ("0.042, 0.318", "0.127, 0.436"); }
        cell_fall (tiny_2x2) { values ("0.035, 0.229", "0.112, 0.347"); }
        rise_transition (tiny_2x2) { values ("0.038, 0.487", "0.262, 0.593"); }
        fall_transition (tiny_2x2) { values ("0.026, 0.331", "0.214, 0.468"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (tiny_2x2) { values ("0.047, 0.326", "0.133, 0.445"); }
        cell_fall (tiny_2x2) { values ("0.039, 0.236", "0.118, 0.352"); }
        rise_transition (tiny_2x2) { values ("0.041, 0.492", "0.268, 0.601"); }
        fall_transition (tiny_2x2) { values ("0.028, 0.337", "0.219, 0.473"); }
      }
    }
  }
  cell (tiny_buf) {
    area : 3.6;
    pin (A) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (X) {
      direction : output;
      function : "(A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (tiny_2x2) { values ("0.078, 0.296", "0.141, 0.384"); }
        cell_fall (tiny_2x2) { values ("0.086, 0.249", "0.152, 0.331"); }
        rise_transition (tiny_2x2) { values ("0.024, 0.398", "0.049, 0.426"); }
        fall_transition (tiny_2x2) { values ("0.021, 0.274", "0.043, 0.301"); }
      }
    }
  }
}
