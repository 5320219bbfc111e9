/* Case library of the three-state SDF tests: made-up tables whose corners all differ, and a disable cell_fall that falls with slew */
library ("tiny_minmax") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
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
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "typical";
  operating_conditions ("typical") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  lu_table_template ("grid_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.001, 0.005, 0.02");
  }
  cell ("tiny_nand2") {
    area : 2.5;
    pin ("A") {
      direction : input;
      capacitance : 0.0016;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0018;
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("grid_3x3") {
          values ( \
  "0.04334, 0.07303, 0.1718", \
  "0.06553, 0.1008, 0.2096", \
  "0.1381, 0.1834, 0.3104" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.04779, 0.07917, 0.1839", \
  "0.07111, 0.1083, 0.2234", \
  "0.1475, 0.1951, 0.3293" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.05573, 0.1027, 0.2655", \
  "0.08016, 0.1332, 0.3069", \
  "0.1603, 0.2243, 0.4178" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.06023, 0.109, 0.2783", \
  "0.08577, 0.1409, 0.3215", \
  "0.1698, 0.2362, 0.4374" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise ("grid_3x3") {
          values ( \
  "0.06117, 0.09757, 0.22", \
  "0.08783, 0.1307, 0.2649", \
  "0.1756, 0.2303, 0.3859" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.06563, 0.1037, 0.232", \
  "0.0934, 0.1382, 0.2788", \
  "0.185, 0.2421, 0.4047" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.07373, 0.128, 0.3168", \
  "0.1026, 0.1639, 0.3654", \
  "0.198, 0.272, 0.4964" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.07822, 0.1344, 0.3297", \
  "0.1082, 0.1716, 0.38", \
  "0.2074, 0.2839, 0.5161" \
          );
        }
      }
    }
  }
  cell ("tiny_ebuf") {
    area : 2.5;
    pin ("A") {
      direction : input;
      capacitance : 0.0012;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0026;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0013;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!TE_B";
        sdf_cond : "TE_B == 1'b0";
        cell_rise ("grid_3x3") {
          values ( \
  "0.2395, 0.3429, 0.7014", \
  "0.3108, 0.4304, 0.8182", \
  "0.5507, 0.6996, 1.14" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.244, 0.349, 0.7135", \
  "0.3163, 0.4379, 0.832", \
  "0.5601, 0.7113, 1.159" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.2536, 0.3814, 0.8303", \
  "0.3272, 0.4715, 0.9506", \
  "0.5747, 0.7492, 1.283" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.2581, 0.3877, 0.8432", \
  "0.3328, 0.4792, 0.9653", \
  "0.5841, 0.7612, 1.303" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("grid_3x3") {
          values ( \
  "0.2573, 0.3674, 0.7496", \
  "0.3331, 0.4603, 0.8735", \
  "0.5882, 0.7465, 1.216" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.2618, 0.3736, 0.7616", \
  "0.3386, 0.4678, 0.8873", \
  "0.5976, 0.7582, 1.235" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.2716, 0.4067, 0.8817", \
  "0.3496, 0.5023, 1.009", \
  "0.6124, 0.797, 1.362" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.2761, 0.413, 0.8945", \
  "0.3552, 0.51, 1.024", \
  "0.6218, 0.8089, 1.381" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise ("grid_3x3") {
          values ( \
  "0.2752, 0.392, 0.7977", \
  "0.3554, 0.4903, 0.9288", \
  "0.6257, 0.7934, 1.291" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.4796, 0.5981, 1.0098", \
  "0.4209, 0.5378, 0.9427", \
  "0.3351, 0.4552, 0.831" \
          );
        }
        rise_transition ("scalar") {
          values ("0");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
  }
}
