/* ----------------------------------------------------------------------------
   sneakpulse_dfxtp_1_tt_025C_1v80
   Generated file: written by flow/write_liberty.tcl with the sneakpulse
   Liberty writer. It must not be edited by hand.
   Tables from ngspice runs on the extracted netlist; conventions from the
   kit Liberty header sky130_fd_sc_hd__tt_025C_1v80.
   ---------------------------------------------------------------------------- */
library ("sneakpulse_dfxtp_1_tt_025C_1v80") {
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

  lu_table_template ("sneakpulse_delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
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
      capacitance : 0.00203734;
      rise_capacitance : 0.00203742;
      fall_capacitance : 0.00203725;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00182949;
      rise_capacitance : 0.00182952;
      fall_capacitance : 0.00182947;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.162058;
      max_transition : 1.715361;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2719066, 0.279124, 0.296252, 0.3386299, 0.4473802, 0.7296191, 1.467539", \
                  "0.2766516, 0.2838698, 0.3009982, 0.3433869, 0.4521183, 0.7343734, 1.472284", \
                  "0.2876788, 0.2948956, 0.3120226, 0.3543988, 0.4631532, 0.7453827, 1.483303", \
                  "0.3129167, 0.3201365, 0.3372655, 0.3796409, 0.4883796, 0.7706215, 1.508519", \
                  "0.3585341, 0.3657526, 0.3828773, 0.4252564, 0.5339951, 0.8162128, 1.554107", \
                  "0.4211833, 0.4284106, 0.4455385, 0.4879145, 0.5966374, 0.8788578, 1.616742", \
                  "0.4939975, 0.5012331, 0.5183729, 0.5607453, 0.6694533, 0.951694, 1.689557");
        }
        cell_fall ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2869879, 0.2922809, 0.3033719, 0.3259707, 0.3755885, 0.4988857, 0.8207699", \
                  "0.2916865, 0.2969805, 0.3080732, 0.330664, 0.3802885, 0.5035814, 0.8254674", \
                  "0.3025347, 0.3078328, 0.3189265, 0.3415178, 0.3911399, 0.514463, 0.8363295", \
                  "0.3272948, 0.3325889, 0.343683, 0.3662759, 0.4158989, 0.5392115, 0.8610707", \
                  "0.3715924, 0.3768827, 0.3879729, 0.4105682, 0.460194, 0.5834914, 0.9053616", \
                  "0.4315858, 0.4368828, 0.4479845, 0.4705722, 0.5201977, 0.6434854, 0.9653734", \
                  "0.4991686, 0.5044662, 0.5155661, 0.5381637, 0.5877899, 0.7110813, 1.03295");
        }
        rise_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.02560231, 0.03314177, 0.05385772, 0.1110277, 0.2635568, 0.6642221, 1.715361", \
                  "0.02559422, 0.03315102, 0.0538423, 0.1110187, 0.2635216, 0.6641438, 1.715342", \
                  "0.02556897, 0.03315927, 0.05386388, 0.1109593, 0.2634704, 0.664224, 1.715292", \
                  "0.0255728, 0.03316205, 0.05383873, 0.1109628, 0.2635441, 0.6642315, 1.715143", \
                  "0.02561552, 0.0331727, 0.05386596, 0.1109437, 0.263517, 0.6642315, 1.715169", \
                  "0.02564007, 0.03320363, 0.05389417, 0.1109209, 0.263669, 0.6641787, 1.715175", \
                  "0.02572883, 0.03330157, 0.05394841, 0.1110458, 0.2636276, 0.6641231, 1.715179");
        }
        fall_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.01824866, 0.02195339, 0.03077664, 0.05251544, 0.1103039, 0.2694468, 0.6922597", \
                  "0.01824901, 0.02195489, 0.03075911, 0.05252767, 0.1103466, 0.2694488, 0.6922559", \
                  "0.01825794, 0.02195545, 0.03074434, 0.05251428, 0.1103277, 0.2693862, 0.6921733", \
                  "0.01826081, 0.02195199, 0.03077738, 0.05250703, 0.1103584, 0.2694248, 0.6922597", \
                  "0.01825443, 0.02194725, 0.03077455, 0.05254316, 0.1103308, 0.2694366, 0.6922592", \
                  "0.01825997, 0.02195461, 0.03076098, 0.05253601, 0.1102933, 0.2694495, 0.6922036", \
                  "0.01827486, 0.0219674, 0.0307931, 0.05253059, 0.1103344, 0.2694394, 0.6922409");
        }
      }
    }
  }
}
