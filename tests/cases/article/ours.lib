/* ----------------------------------------------------------------------------
 * ours.lib  made-up library of ours with a 5 by 5 setup group
 * ----------------------------------------------------------------------------
 * Made-up test input for flow/article_comparison.tcl. The header follows the
 * kit's layout, and every table value is invented. */
library ("article_case_ours") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("vio_5_5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_5_5") {
                    index_1("0.01, 0.255, 0.5, 1, 1.5");
                    index_2("0.01, 0.255, 0.5, 1, 1.5");
                    values("0.0600, 0.1100, 0.1600, 0.2100, 0.2600", \
                           "0.0500, 0.1000, 0.1500, 0.2000, 0.2500", \
                           "0.0400, 0.0900, 0.1400, 0.1900, 0.2400", \
                           "0.0300, 0.0800, 0.1300, 0.1800, 0.2300", \
                           "0.0200, 0.0700, 0.1200, 0.1700, 0.2200");
                }
                fall_constraint ("vio_5_5") {
                    index_1("0.01, 0.255, 0.5, 1, 1.5");
                    index_2("0.01, 0.255, 0.5, 1, 1.5");
                    values("0.1000, 0.1500, 0.2000, 0.2500, 0.3000", \
                           "0.0900, 0.1400, 0.1900, 0.2400, 0.2900", \
                           "0.0800, 0.1300, 0.1800, 0.2300, 0.2800", \
                           "0.0700, 0.1200, 0.1700, 0.2200, 0.2700", \
                           "0.0600, 0.1100, 0.1600, 0.2100, 0.2600");
                }
            }
        }
    }
}
