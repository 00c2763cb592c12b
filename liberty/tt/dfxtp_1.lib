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
      capacitance : 0.00203253;
      rise_capacitance : 0.00202967;
      fall_capacitance : 0.0020354;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00182502;
      rise_capacitance : 0.00182402;
      fall_capacitance : 0.00182601;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.162058;
      max_transition : 1.715355;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2718106, 0.2791088, 0.2962126, 0.3384936, 0.4471404, 0.7293986, 1.467336", \
                  "0.2767194, 0.2838531, 0.301, 0.3432528, 0.4519236, 0.7341784, 1.472123", \
                  "0.2878187, 0.2951157, 0.3122228, 0.3545033, 0.463147, 0.7454007, 1.483334", \
                  "0.3131389, 0.3204332, 0.337452, 0.3797759, 0.4884308, 0.7706672, 1.508594", \
                  "0.3588344, 0.3661315, 0.3832405, 0.4255182, 0.5341762, 0.8163796, 1.554303", \
                  "0.4214559, 0.4287544, 0.4458733, 0.4881445, 0.5967875, 0.8790031, 1.616908", \
                  "0.4942669, 0.5015605, 0.5187037, 0.5609581, 0.6696171, 0.9518262, 1.689715");
        }
        cell_fall ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.28674, 0.292092, 0.3033143, 0.3258831, 0.3754865, 0.4987573, 0.8206342", \
                  "0.2914052, 0.2968259, 0.3079623, 0.3306013, 0.3802248, 0.5034849, 0.8253669", \
                  "0.3025338, 0.3078684, 0.3190832, 0.3416684, 0.3912724, 0.5145425, 0.8364194", \
                  "0.327498, 0.3326405, 0.3438409, 0.3665098, 0.4161104, 0.5393817, 0.8612614", \
                  "0.3718257, 0.377001, 0.3882141, 0.4108705, 0.4604615, 0.5837356, 0.9056121", \
                  "0.4317688, 0.4370258, 0.4482185, 0.4708741, 0.5204878, 0.6437528, 0.9656243", \
                  "0.499281, 0.5047362, 0.5158755, 0.5384655, 0.588082, 0.7113432, 1.033212");
        }
        rise_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.02724798, 0.03412785, 0.0543347, 0.1109993, 0.2633671, 0.6640777, 1.715355", \
                  "0.0268808, 0.03422522, 0.05436399, 0.1109488, 0.2633796, 0.6641053, 1.715338", \
                  "0.02726054, 0.03413814, 0.05433814, 0.110998, 0.2633656, 0.6640789, 1.715298", \
                  "0.0265814, 0.03409002, 0.05412516, 0.1110419, 0.2633306, 0.6640947, 1.715162", \
                  "0.02727507, 0.03415007, 0.05434243, 0.1109979, 0.2633825, 0.6640773, 1.715178", \
                  "0.02735177, 0.03421205, 0.05437341, 0.1109519, 0.2633882, 0.6641231, 1.715187", \
                  "0.02752624, 0.03434474, 0.05442543, 0.1109986, 0.2634177, 0.6640881, 1.715184");
        }
        fall_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.02014654, 0.0229603, 0.03205388, 0.05301291, 0.1103607, 0.2691734, 0.6921375", \
                  "0.02007786, 0.02341358, 0.03166553, 0.05301654, 0.1105442, 0.269204, 0.6921158", \
                  "0.02009521, 0.02300193, 0.03205179, 0.05302955, 0.1103736, 0.2691769, 0.692138", \
                  "0.01893646, 0.02356265, 0.03166673, 0.05317207, 0.1105358, 0.2692159, 0.6921394", \
                  "0.01916882, 0.02340147, 0.03188664, 0.05314797, 0.1104895, 0.2692064, 0.6921409", \
                  "0.01938829, 0.02362246, 0.03146584, 0.05314936, 0.1104405, 0.2691513, 0.6921327", \
                  "0.02036926, 0.02295018, 0.03206141, 0.05292143, 0.1103929, 0.2691531, 0.6921334");
        }
      }
    }
  }
}
