/* ----------------------------------------------------------------------------
 * lookup_cell.lib  one-cell library for the OpenSTA lookup comparison
 * ----------------------------------------------------------------------------
 * The cell_rise table has four different corners and is not a plane, so a
 * wrong interval, a swapped axis or a clamped extrapolation all show. */
library (sneakpulse_lookup_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;

  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  operating_conditions (typical) {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
  }
  default_operating_conditions : typical;

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }

  cell (lookup_buf) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        /* rows follow input_net_transition (ns), columns the load (pF) */
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.100, 0.140, 0.260", \
                  "0.130, 0.200, 0.330", \
                  "0.250, 0.310, 0.480");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.090, 0.120, 0.200", \
                  "0.110, 0.150, 0.240", \
                  "0.190, 0.230, 0.330");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.030, 0.060, 0.180", \
                  "0.050, 0.080, 0.200", \
                  "0.120, 0.150, 0.270");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ("0.025, 0.050, 0.150", \
                  "0.045, 0.070, 0.170", \
                  "0.110, 0.135, 0.240");
        }
      }
    }
  }
}
