/* Test library of the path check, written by hand: made-up numbers, every table corner different */
library ("hand_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    lu_table_template ("hand_4x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.2, 0.8");
        index_2 ("0.001, 0.005, 0.02, 0.08");
    }
  cell ("hand_inv") {
    area : 3.75;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0042;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0035;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("hand_4x4") {
          values ( \
            "0.021, 0.043, 0.112, 0.385", \
            "0.034, 0.058, 0.131, 0.407", \
            "0.071, 0.102, 0.183, 0.466", \
            "0.168, 0.214, 0.317, 0.629");
        }
        cell_fall ("hand_4x4") {
          values ( \
            "0.013, 0.027, 0.071, 0.246", \
            "0.024, 0.039, 0.086, 0.263", \
            "0.052, 0.073, 0.127, 0.311", \
            "0.121, 0.156, 0.232, 0.452");
        }
        rise_transition ("hand_4x4") {
          values ( \
            "0.018, 0.049, 0.151, 0.562", \
            "0.027, 0.057, 0.158, 0.568", \
            "0.061, 0.089, 0.183, 0.589", \
            "0.173, 0.201, 0.289, 0.671");
        }
        fall_transition ("hand_4x4") {
          values ( \
            "0.011, 0.031, 0.097, 0.361", \
            "0.019, 0.038, 0.103, 0.366", \
            "0.044, 0.063, 0.124, 0.384", \
            "0.127, 0.146, 0.207, 0.458");
        }
      }
    }
  }
  cell ("hand_nand2") {
    area : 3.75;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0026;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0037;
      rise_capacitance : 0.0037;
      fall_capacitance : 0.0033;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A) | (!B)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B";
        cell_rise ("hand_4x4") {
          values ( \
            "0.026, 0.052, 0.138, 0.471", \
            "0.041, 0.069, 0.157, 0.494", \
            "0.085, 0.121, 0.214, 0.553", \
            "0.197, 0.251, 0.366, 0.719");
        }
        cell_fall ("hand_4x4") {
          values ( \
            "0.019, 0.036, 0.094, 0.322", \
            "0.031, 0.049, 0.109, 0.341", \
            "0.066, 0.089, 0.153, 0.392", \
            "0.148, 0.187, 0.271, 0.527");
        }
        rise_transition ("hand_4x4") {
          values ( \
            "0.022, 0.061, 0.189, 0.702", \
            "0.031, 0.069, 0.196, 0.709", \
            "0.069, 0.103, 0.224, 0.731", \
            "0.192, 0.228, 0.332, 0.818");
        }
        fall_transition ("hand_4x4") {
          values ( \
            "0.016, 0.042, 0.131, 0.487", \
            "0.024, 0.049, 0.137, 0.492", \
            "0.053, 0.076, 0.159, 0.511", \
            "0.149, 0.171, 0.248, 0.589");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A";
        cell_rise ("hand_4x4") {
          values ( \
            "0.031, 0.061, 0.162, 0.552", \
            "0.047, 0.079, 0.183, 0.577", \
            "0.096, 0.137, 0.246, 0.641", \
            "0.221, 0.283, 0.417, 0.822");
        }
        cell_fall ("hand_4x4") {
          values ( \
            "0.024, 0.045, 0.117, 0.401", \
            "0.038, 0.061, 0.135, 0.424", \
            "0.079, 0.108, 0.188, 0.482", \
            "0.177, 0.226, 0.329, 0.641");
        }
        rise_transition ("hand_4x4") {
          values ( \
            "0.034, 0.094, 0.291, 1.081", \
            "0.046, 0.105, 0.301, 1.092", \
            "0.103, 0.157, 0.343, 1.124", \
            "0.287, 0.341, 0.503, 1.259");
        }
        fall_transition ("hand_4x4") {
          values ( \
            "0.025, 0.066, 0.204, 0.759", \
            "0.037, 0.076, 0.213, 0.767", \
            "0.081, 0.117, 0.246, 0.795", \
            "0.229, 0.263, 0.381, 0.912");
        }
      }
    }
  }
}
