/* buffer.lib  a library that holds no flip-flop */
library ("sneakpulse_buffer_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  cell ("case_buf") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.0017;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise (scalar) { values ("0.0873"); }
        cell_fall (scalar) { values ("0.0941"); }
        rise_transition (scalar) { values ("0.0427"); }
        fall_transition (scalar) { values ("0.0352"); }
      }
    }
  }
}
