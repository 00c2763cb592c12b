/* ----------------------------------------------------------------------------
   dfxtp_1_case.lib  made-up dfxtp_1 library for the trade-off test
   ----------------------------------------------------------------------------
   Every table value is made up for the test and none is taken from the kit.
   The header follows liberty/tt/dfxtp_1.lib. Each table has four different
   corners and differs between its rise and fall forms, and the falling data
   edge is the worst in both runs. */
library ("sneakpulse_tradeoff_case") {
  technology ("cmos");
  delay_model : "table_lookup";

  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");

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
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";

  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);

  lu_table_template ("case_delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template ("case_constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }

  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0021;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0019;
      rise_capacitance : 0.00195;
      fall_capacitance : 0.00185;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("case_constraint_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.02, 0.08, 0.3");
          values ("0.080, 0.105, 0.190", \
                  "0.050, 0.077, 0.160", \
                  "-0.030, -0.004, 0.085");
        }
        fall_constraint ("case_constraint_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.02, 0.08, 0.3");
          values ("0.150, 0.178, 0.260", \
                  "0.110, 0.140, 0.224", \
                  "0.020, 0.047, 0.135");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("case_constraint_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.02, 0.08, 0.3");
          values ("-0.040, -0.062, -0.130", \
                  "-0.015, -0.036, -0.101", \
                  "0.060, 0.041, -0.022");
        }
        fall_constraint ("case_constraint_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.02, 0.08, 0.3");
          values ("-0.070, -0.088, -0.150", \
                  "-0.041, -0.060, -0.119", \
                  "0.032, 0.012, -0.047");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.16;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.300, 0.330, 0.440", \
                  "0.340, 0.372, 0.486", \
                  "0.460, 0.497, 0.620");
        }
        cell_fall ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.320, 0.342, 0.420", \
                  "0.352, 0.376, 0.458", \
                  "0.448, 0.474, 0.561");
        }
        rise_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.030, 0.062, 0.190", \
                  "0.032, 0.065, 0.194", \
                  "0.037, 0.071, 0.201");
        }
        fall_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.022, 0.040, 0.110", \
                  "0.024, 0.043, 0.114", \
                  "0.028, 0.048, 0.121");
        }
      }
    }
  }
}
