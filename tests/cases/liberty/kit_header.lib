/* ----------------------------------------------------------------------------
 * kit_header.lib  small header laid out as the kit's tt Liberty
 * ----------------------------------------------------------------------------
 * The kit's tt conventions and one cell with a setup group.  The broken
 * headers are derived from this file by make_header_cases.sh. */
library ("kit_header_case") {
    define(violation_delay_degrade_pct,timing,string);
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
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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

    cell ("case_dff") {
        pin ("D") {
            direction : "input";
            timing () {
                /* fall_constraint takes its index from the template */
                fall_constraint ("vio_3_3_1") {
                    values("0.11, 0.12, 0.13", \
                           "0.21, 0.22, 0.23", \
                           "0.31, 0.32, 0.33");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0200000000, 0.6000000000, 1.4000000000");
                    values("0.11, 0.12, 0.13", \
                           "0.21, 0.22, 0.23", \
                           "0.31, 0.32, 0.33");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
    }
}
