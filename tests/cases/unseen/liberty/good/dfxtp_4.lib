/* ----------------------------------------------------------------------------
   good: every table as measured
   Made-up test library for flow/check_unseen.tcl: its tables come from no
   ngspice run and no kit file.
   ---------------------------------------------------------------------------- */
library ("case_unseen") {
  delay_model : table_lookup;
  time_unit : "1ns";
  lu_table_template ("case_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell ("sky130_fd_sc_hd__dfxtp_4") {
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("case_3x3") {
          index_1 ("0.1, 0.5, 1.3");
          index_2 ("0.1, 0.5, 1.3");
          values ("0.0461, 0.0625, 0.0953", \
                  "0.0145, 0.0325, 0.0685", \
                  "-0.0487, -0.0275, 0.0149");
        }
        fall_constraint ("case_3x3") {
          index_1 ("0.1, 0.5, 1.3");
          index_2 ("0.1, 0.5, 1.3");
          values ("0.0951, 0.1155, 0.1563", \
                  "0.0555, 0.0775, 0.1215", \
                  "-0.0237, 0.0015, 0.0519");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("case_3x3") {
          index_1 ("0.1, 0.5, 1.3");
          index_2 ("0.1, 0.5, 1.3");
          values ("-0.0261, -0.0345, -0.0513", \
                  "-0.0025, -0.0125, -0.0325", \
                  "0.0447, 0.0315, 0.0051");
        }
        fall_constraint ("case_3x3") {
          index_1 ("0.1, 0.5, 1.3");
          index_2 ("0.1, 0.5, 1.3");
          values ("-0.044, -0.052, -0.068", \
                  "-0.012, -0.02, -0.036", \
                  "0.052, 0.044, 0.028");
        }
      }
    }
  }
}
