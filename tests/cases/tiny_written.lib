/* tiny_written: cells as the Liberty writer writes them, for the Monte Carlo stage delay tests */
library ("tiny_written") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template ("tiny_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1");
    index_2 ("0.0005, 0.002, 0.006");
  }
  cell ("tiny_rise") {
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("tiny_3x3") {
          values ("0.01, 0.015, 0.03", "0.015, 0.02, 0.04", "0.02, 0.03, 0.06");
        }
        cell_fall ("tiny_3x3") {
          values ("0.005, 0.008, 0.02", "0.007, 0.01, 0.05", "0.012, 0.02, 0.03");
        }
      }
    }
  }
  cell ("tiny_fall") {
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("tiny_3x3") {
          values ("0.005, 0.008, 0.02", "0.007, 0.01, 0.05", "0.012, 0.02, 0.03");
        }
        cell_fall ("tiny_3x3") {
          values ("0.01, 0.015, 0.03", "0.015, 0.02, 0.04", "0.02, 0.03, 0.06");
        }
      }
    }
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
        when : "(!A1&!S) | (A1&!S)";
        cell_rise ("tiny_3x3") {
          values ("0.02, 0.03, 0.05", "0.03, 0.04, 0.06", "0.04, 0.05, 0.07");
        }
        cell_fall ("tiny_3x3") {
          values ("0.01, 0.02, 0.04", "0.02, 0.03, 0.05", "0.03, 0.04, 0.06");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise ("tiny_3x3") {
          values ("0.03, 0.04, 0.06", "0.04, 0.05, 0.07", "0.05, 0.06, 0.08");
        }
        cell_fall ("tiny_3x3") {
          values ("0.02, 0.03, 0.05", "0.03, 0.04, 0.06", "0.04, 0.05, 0.07");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise ("tiny_3x3") {
          values ("0.03, 0.04, 0.06", "0.04, 0.05, 0.07", "0.05, 0.06, 0.08");
        }
        cell_fall ("tiny_3x3") {
          values ("0.02, 0.03, 0.05", "0.03, 0.04, 0.06", "0.04, 0.05, 0.07");
        }
      }
    }
  }
  cell ("tiny_ebuf") {
    pin ("A") {
      direction : input;
      capacitance : 0.0012;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0034;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "(TE_B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!TE_B";
        cell_rise ("tiny_3x3") {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
        cell_fall ("tiny_3x3") {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("tiny_3x3") {
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        cell_fall ("tiny_3x3") {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise ("tiny_3x3") {
          values ("0.07, 0.07, 0.07", "0.07, 0.07, 0.07", "0.07, 0.07, 0.07");
        }
        cell_fall ("tiny_3x3") {
          values ("0.09, 0.09, 0.09", "0.09, 0.09, 0.09", "0.09, 0.09, 0.09");
        }
      }
    }
  }
}
