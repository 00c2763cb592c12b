/* ----------------------------------------------------------------------------
 * kit.lib  made-up kit Liberty of one flop, for the extraction report
 * ----------------------------------------------------------------------------
 * Made-up test input. The header follows the kit's layout, every table
 * value is invented, and the clock-to-Q grid has 5 points a side so that
 * its middle point is the third. */
library ("extraction_report_case") {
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
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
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

    cell ("sky130_fd_sc_hd__case_dff") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0900000000, 0.1900000000, 0.2900000000", \
                           "0.0600000000, 0.1600000000, 0.2600000000", \
                           "0.0300000000, 0.1300000000, 0.2300000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0450000000, 0.1450000000, 0.2450000000", \
                           "0.0150000000, 0.1150000000, 0.2150000000", \
                           "-0.0150000000, 0.0850000000, -0.0400000000");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1000000000");
                    values("0.1200000000, 0.1250000000, 0.1350000000, 0.1750000000, 0.2250000000", \
                           "0.1400000000, 0.1450000000, 0.1550000000, 0.1950000000, 0.2450000000", \
                           "0.2000000000, 0.2050000000, 0.2150000000, 0.2550000000, 0.3050000000", \
                           "0.3000000000, 0.3050000000, 0.3150000000, 0.3550000000, 0.4050000000", \
                           "0.4000000000, 0.4050000000, 0.4150000000, 0.4550000000, 0.5050000000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0050000000, 0.0100000000, 0.0500000000, 0.1000000000");
                    values("0.2400000000, 0.2450000000, 0.2500000000, 0.2800000000, 0.3000000000", \
                           "0.2600000000, 0.2650000000, 0.2700000000, 0.3000000000, 0.3200000000", \
                           "0.3500000000, 0.3550000000, 0.3600000000, 0.3900000000, 0.4100000000", \
                           "0.4700000000, 0.4750000000, 0.4800000000, 0.5100000000, 0.5300000000", \
                           "0.6000000000, 0.6050000000, 0.6100000000, 0.6400000000, 0.7000000000");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
