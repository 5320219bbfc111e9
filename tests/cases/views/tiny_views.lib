/* Case library of the views-agree tests: made-up tables whose corners all differ */
library ("tiny_views") {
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
  cell ("tiny_inv") {
    area : 2.5;
    pin ("A") {
      direction : input;
      capacitance : 0.0021;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("grid_3x3") {
          values ( \
  "0.0255, 0.0485, 0.1237", \
  "0.04324, 0.07082, 0.1543", \
  "0.1006, 0.1365, 0.235" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.02996, 0.05463, 0.1357", \
  "0.04881, 0.07831, 0.1681", \
  "0.11, 0.1482, 0.2538" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.03774, 0.07736, 0.2141", \
  "0.0577, 0.1024, 0.2484", \
  "0.1227, 0.1766, 0.3391" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.04224, 0.0837, 0.227", \
  "0.06332, 0.1101, 0.263", \
  "0.1321, 0.1885, 0.3588" \
          );
        }
      }
    }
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
  cell ("tiny_aoi21") {
    area : 2.5;
    pin ("A1") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.0019;
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.0023;
    }
    pin ("Y") {
      direction : output;
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2 == 1'b1 && B1 == 1'b0";
        cell_rise ("grid_3x3") {
          values ( \
  "0.079, 0.1221, 0.2681", \
  "0.1101, 0.1607, 0.3203", \
  "0.2131, 0.2773, 0.4613" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.08346, 0.1282, 0.2801", \
  "0.1157, 0.1682, 0.3341", \
  "0.2225, 0.289, 0.4802" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.09172, 0.1534, 0.3682", \
  "0.1251, 0.1947, 0.4239", \
  "0.2357, 0.3197, 0.5751" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.09622, 0.1597, 0.381", \
  "0.1307, 0.2024, 0.4386", \
  "0.2451, 0.3317, 0.5947" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1 == 1'b1 && B1 == 1'b0";
        cell_rise ("grid_3x3") {
          values ( \
  "0.09683, 0.1466, 0.3163", \
  "0.1324, 0.1907, 0.3756", \
  "0.2506, 0.3242, 0.5368" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.1013, 0.1528, 0.3283", \
  "0.138, 0.1982, 0.3894", \
  "0.26, 0.3359, 0.5556" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.1097, 0.1787, 0.4195", \
  "0.1475, 0.2255, 0.4825", \
  "0.2734, 0.3675, 0.6537" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.1142, 0.185, 0.4324", \
  "0.1531, 0.2331, 0.4971", \
  "0.2828, 0.3794, 0.6734" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        cell_rise ("grid_3x3") {
          values ( \
  "0.1147, 0.1712, 0.3644", \
  "0.1547, 0.2206, 0.4309", \
  "0.2881, 0.3711, 0.6122" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.1191, 0.1773, 0.3764", \
  "0.1603, 0.2281, 0.4447", \
  "0.2975, 0.3828, 0.6311" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.1277, 0.204, 0.4709", \
  "0.17, 0.2562, 0.541", \
  "0.311, 0.4152, 0.7324" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.1322, 0.2104, 0.4837", \
  "0.1756, 0.2639, 0.5556", \
  "0.3204, 0.4271, 0.752" \
          );
        }
      }
    }
  }
  cell ("tiny_mux2i") {
    area : 2.5;
    pin ("A0") {
      direction : input;
      capacitance : 0.0024;
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.0022;
    }
    pin ("S") {
      direction : input;
      capacitance : 0.0031;
    }
    pin ("Y") {
      direction : output;
      function : "(!A0&!S) | (!A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!S";
        sdf_cond : "A1 == 1'b0 && S == 1'b0";
        cell_rise ("grid_3x3") {
          values ( \
  "0.1325, 0.1957, 0.4126", \
  "0.177, 0.2506, 0.4862", \
  "0.3257, 0.418, 0.6877" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.137, 0.2018, 0.4246", \
  "0.1826, 0.2581, 0.5001", \
  "0.335, 0.4298, 0.7065" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.1457, 0.2294, 0.5222", \
  "0.1924, 0.287, 0.5995", \
  "0.3487, 0.4629, 0.811" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.1502, 0.2357, 0.5351", \
  "0.198, 0.2947, 0.6141", \
  "0.3581, 0.4748, 0.8307" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!S";
        sdf_cond : "A1 == 1'b1 && S == 1'b0";
        cell_rise ("grid_3x3") {
          values ( \
  "0.1503, 0.2202, 0.4607", \
  "0.1993, 0.2806, 0.5416", \
  "0.3632, 0.465, 0.7631" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.1548, 0.2264, 0.4727", \
  "0.2049, 0.288, 0.5554", \
  "0.3725, 0.4767, 0.782" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.1637, 0.2547, 0.5736", \
  "0.2149, 0.3177, 0.658", \
  "0.3864, 0.5106, 0.8897" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.1682, 0.261, 0.5864", \
  "0.2205, 0.3254, 0.6727", \
  "0.3958, 0.5226, 0.9093" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0&S";
        sdf_cond : "A0 == 1'b0 && S == 1'b1";
        cell_rise ("grid_3x3") {
          values ( \
  "0.1682, 0.2448, 0.5089", \
  "0.2216, 0.3105, 0.5969", \
  "0.4007, 0.5119, 0.8386" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.1726, 0.2509, 0.5209", \
  "0.2272, 0.318, 0.6107", \
  "0.41, 0.5236, 0.8574" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.1817, 0.28, 0.6249", \
  "0.2373, 0.3485, 0.7166", \
  "0.424, 0.5584, 0.9683" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.1862, 0.2864, 0.6378", \
  "0.243, 0.3562, 0.7312", \
  "0.4334, 0.5703, 0.988" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&S";
        sdf_cond : "A0 == 1'b1 && S == 1'b1";
        cell_rise ("grid_3x3") {
          values ( \
  "0.186, 0.2693, 0.557", \
  "0.2439, 0.3405, 0.6522", \
  "0.4382, 0.5588, 0.914" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.1905, 0.2754, 0.569", \
  "0.2495, 0.348, 0.666", \
  "0.4476, 0.5705, 0.9329" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.1997, 0.3054, 0.6763", \
  "0.2598, 0.3793, 0.7751", \
  "0.4617, 0.6061, 1.047" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.2042, 0.3117, 0.6891", \
  "0.2654, 0.387, 0.7897", \
  "0.4711, 0.618, 1.067" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise ("grid_3x3") {
          values ( \
  "0.2038, 0.2938, 0.6051", \
  "0.2662, 0.3704, 0.7075", \
  "0.4757, 0.6057, 0.9895" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.2083, 0.3, 0.6172", \
  "0.2718, 0.3779, 0.7214", \
  "0.4851, 0.6175, 1.008" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.2177, 0.3307, 0.7276", \
  "0.2822, 0.41, 0.8336", \
  "0.4994, 0.6538, 1.126" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.2222, 0.337, 0.7405", \
  "0.2879, 0.4177, 0.8482", \
  "0.5088, 0.6657, 1.145" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise ("grid_3x3") {
          values ( \
  "0.2217, 0.3184, 0.6533", \
  "0.2885, 0.4004, 0.7629", \
  "0.5132, 0.6527, 1.065" \
          );
        }
        cell_fall ("grid_3x3") {
          values ( \
  "0.2261, 0.3245, 0.6653", \
  "0.294, 0.4079, 0.7767", \
  "0.5226, 0.6644, 1.084" \
          );
        }
        rise_transition ("grid_3x3") {
          values ( \
  "0.2357, 0.356, 0.779", \
  "0.3047, 0.4408, 0.8921", \
  "0.537, 0.7015, 1.204" \
          );
        }
        fall_transition ("grid_3x3") {
          values ( \
  "0.2402, 0.3624, 0.7918", \
  "0.3103, 0.4485, 0.9068", \
  "0.5464, 0.7135, 1.224" \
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
  "0.2796, 0.3981, 0.8098", \
  "0.3609, 0.4978, 0.9427", \
  "0.6351, 0.8052, 1.31" \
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
