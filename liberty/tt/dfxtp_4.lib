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
      capacitance : 0.00203253;
      rise_capacitance : 0.00202967;
      fall_capacitance : 0.00203539;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00169029;
      rise_capacitance : 0.00168948;
      fall_capacitance : 0.0016911;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.54658;
      max_transition : 1.446946;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.3021453, 0.3059182, 0.3159506, 0.3412506, 0.411031, 0.6281883, 1.321269", \
                  "0.306994, 0.3106454, 0.3207124, 0.3460605, 0.4158319, 0.6329699, 1.326065", \
                  "0.3180589, 0.3218384, 0.3318718, 0.3571744, 0.4269535, 0.6441023, 1.337176", \
                  "0.3430508, 0.3468592, 0.3568833, 0.3822125, 0.4519872, 0.6691171, 1.362185", \
                  "0.3875163, 0.3913463, 0.4013664, 0.4266771, 0.4964537, 0.7135761, 1.406633", \
                  "0.4475601, 0.4512996, 0.4613553, 0.4867192, 0.5564641, 0.7736199, 1.466639", \
                  "0.5157923, 0.5194498, 0.5295238, 0.5548488, 0.624626, 0.8417672, 1.534768");
        }
        cell_fall ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.3245053, 0.3279801, 0.3372814, 0.3579517, 0.401122, 0.5037099, 0.8070039", \
                  "0.3291776, 0.332759, 0.3420253, 0.3627134, 0.4058571, 0.5084441, 0.8117312", \
                  "0.3403075, 0.3437798, 0.3530828, 0.3737518, 0.4169211, 0.5195084, 0.8228021", \
                  "0.3651283, 0.3687056, 0.3780061, 0.3986566, 0.4417769, 0.5443736, 0.8476582", \
                  "0.4085612, 0.4121383, 0.421446, 0.4421012, 0.4852289, 0.587826, 0.8911068", \
                  "0.4663704, 0.4698984, 0.4791676, 0.4998562, 0.543034, 0.6456069, 0.9488859", \
                  "0.5294965, 0.5330558, 0.5423216, 0.5630129, 0.6061753, 0.7087558, 1.012034");
        }
        rise_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.0267407, 0.02935147, 0.03709494, 0.06301378, 0.1542987, 0.4603201, 1.446946", \
                  "0.02667176, 0.02879553, 0.03732386, 0.06319009, 0.1542749, 0.460283, 1.446884", \
                  "0.02673466, 0.02935625, 0.03708968, 0.06301212, 0.1542989, 0.4603188, 1.446743", \
                  "0.02635133, 0.02963262, 0.03697367, 0.0630757, 0.154255, 0.4603029, 1.44676", \
                  "0.02613017, 0.02962235, 0.03685704, 0.06292806, 0.1542887, 0.4602982, 1.446756", \
                  "0.02653276, 0.02953545, 0.03705044, 0.06318329, 0.1543266, 0.46032, 1.446775", \
                  "0.02714194, 0.02879575, 0.03749982, 0.06314696, 0.1543255, 0.4602984, 1.446775");
        }
        fall_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.02811993, 0.02940773, 0.03490937, 0.04817941, 0.08383927, 0.1979635, 0.588893", \
                  "0.02733583, 0.03001613, 0.03522405, 0.04812534, 0.08383897, 0.1979372, 0.5888856", \
                  "0.0281368, 0.02944398, 0.03491691, 0.04820149, 0.08384615, 0.1979613, 0.5888939", \
                  "0.02782935, 0.03001996, 0.03506131, 0.04842172, 0.08388433, 0.1978673, 0.5889013", \
                  "0.02791224, 0.02998946, 0.03505246, 0.04842125, 0.08388841, 0.1978769, 0.5889015", \
                  "0.02753157, 0.02966825, 0.03532639, 0.04799441, 0.08390328, 0.1978944, 0.5889016", \
                  "0.02734192, 0.02993337, 0.03529612, 0.04803068, 0.08383603, 0.1979519, 0.5888791");
        }
      }
    }
  }
}
