library ("tiny_tt_025C_1v80") {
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
    slew_derate_from_library : 1.0x;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("tiny_inv") {
        area : 3.7536;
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
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1000000000");
                    values ("0.0200000000, 0.3000000000", \
                        "0.2000000000, 0.6000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1000000000");
                    values ("0.0300000000, 0.5000000000", \
                        "0.2500000000, 0.9000000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1000000000");
                    values ("0.0100000000, 0.3000000000", \
                        "0.1500000000, 0.4000000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1000000000");
                    values ("0.0200000000, 0.5000000000", \
                        "0.2000000000, 0.7000000000");
                }
            }
        }
    }
}
