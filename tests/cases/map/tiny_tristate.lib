/* Inverter and three-state buffer with made-up values */
library (tiny_tristate) {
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
  cell (tiny_ebufn) {
    area : 8.7;
    pin (A) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0034;
    }
    pin (Z) {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (tiny_2x2) { values ("0.093, 0.341", "0.158, 0.427"); }
        cell_fall (tiny_2x2) { values ("0.081, 0.262", "0.139, 0.355"); }
        rise_transition (tiny_2x2) { values ("0.036, 0.471", "0.064, 0.509"); }
        fall_transition (tiny_2x2) { values ("0.029, 0.318", "0.057, 0.362"); }
      }
    }
  }
}
