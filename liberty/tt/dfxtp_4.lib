/* ----------------------------------------------------------------------------
   sneakpulse_dfxtp_4_tt_025C_1v80
   Generated file: written by flow/write_liberty.tcl with the sneakpulse
   Liberty writer. It must not be edited by hand.
   Tables from ngspice runs on the extracted netlist; conventions from the
   kit Liberty header sky130_fd_sc_hd__tt_025C_1v80.
   ---------------------------------------------------------------------------- */
library ("sneakpulse_dfxtp_4_tt_025C_1v80") {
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

  cell ("sky130_fd_sc_hd__dfxtp_4") {
    area : 23.7728;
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
      capacitance : 0.00203722;
      rise_capacitance : 0.00203716;
      fall_capacitance : 0.00203728;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0016944;
      rise_capacitance : 0.00169434;
      fall_capacitance : 0.00169445;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.54658;
      max_transition : 1.446955;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.30242, 0.306129, 0.3161225, 0.3414126, 0.411257, 0.6284815, 1.321542", \
                  "0.3071537, 0.3108588, 0.3208554, 0.3461424, 0.4159994, 0.6332022, 1.326249", \
                  "0.3181074, 0.3218176, 0.3318138, 0.3571027, 0.4269523, 0.6441663, 1.337201", \
                  "0.3430571, 0.3467676, 0.3567636, 0.3820558, 0.4518862, 0.6690796, 1.362157", \
                  "0.3874184, 0.3911258, 0.4011226, 0.4264169, 0.496265, 0.7134726, 1.406477", \
                  "0.4474627, 0.4511802, 0.4611828, 0.4864695, 0.5563148, 0.7735286, 1.466512", \
                  "0.5156042, 0.5193218, 0.5293358, 0.5546467, 0.6244903, 0.841687, 1.534647");
        }
        cell_fall ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.3246402, 0.32821, 0.337523, 0.3581883, 0.4013087, 0.5038981, 0.8071995", \
                  "0.3293306, 0.3329012, 0.3422113, 0.3628521, 0.4059999, 0.5085803, 0.8118847", \
                  "0.3401926, 0.3437632, 0.3530718, 0.3737242, 0.416851, 0.5194363, 0.8227487", \
                  "0.3649852, 0.3685563, 0.3778649, 0.3985116, 0.4416441, 0.5442349, 0.8475418", \
                  "0.40837, 0.4119426, 0.4212558, 0.4419145, 0.4850304, 0.5876207, 0.8909244", \
                  "0.4661193, 0.4696908, 0.4789997, 0.4996656, 0.5427924, 0.6453785, 0.9486547", \
                  "0.5292652, 0.5328345, 0.5421515, 0.562799, 0.6059458, 0.7085338, 1.011825");
        }
        rise_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.02514259, 0.02785854, 0.03612996, 0.062626, 0.1542911, 0.4604717, 1.446955", \
                  "0.02514716, 0.02787266, 0.03613666, 0.06263563, 0.1542195, 0.4604415, 1.446879", \
                  "0.02519534, 0.02787436, 0.03612617, 0.06259734, 0.1542436, 0.4604802, 1.446748", \
                  "0.02519682, 0.02787694, 0.03613476, 0.06261595, 0.1542994, 0.4603408, 1.44678", \
                  "0.02514813, 0.02784795, 0.03613302, 0.06263395, 0.1542903, 0.4604752, 1.446788", \
                  "0.02521137, 0.02789673, 0.03616095, 0.06266435, 0.1543005, 0.4604644, 1.446777", \
                  "0.02523467, 0.02799309, 0.03621153, 0.06270173, 0.1543058, 0.46048, 1.446779");
        }
        fall_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.02702401, 0.02906431, 0.03442453, 0.04761627, 0.08352953, 0.1979799, 0.5890108", \
                  "0.02703778, 0.02908309, 0.03442662, 0.04761251, 0.08353553, 0.1979306, 0.5889868", \
                  "0.02703997, 0.02904868, 0.0344178, 0.04760288, 0.08358799, 0.1979411, 0.5890127", \
                  "0.02703967, 0.02906744, 0.03442128, 0.04760358, 0.08357371, 0.1979004, 0.5890118", \
                  "0.0270397, 0.02905368, 0.03443504, 0.04761348, 0.08358332, 0.1979506, 0.5890308", \
                  "0.02701569, 0.02908287, 0.03442696, 0.04762516, 0.08356132, 0.1979489, 0.5890426", \
                  "0.02701987, 0.02907485, 0.03443502, 0.04762499, 0.0835724, 0.1979628, 0.5890104");
        }
      }
    }
  }
}
