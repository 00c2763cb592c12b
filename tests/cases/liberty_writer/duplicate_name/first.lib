/* first.lib  one of two libraries that share a name */
library ("sneakpulse_duplicate") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  cell ("case_inv_a") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.0023;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise (scalar) { values ("0.0412"); }
        cell_fall (scalar) { values ("0.0537"); }
        rise_transition (scalar) { values ("0.0391"); }
        fall_transition (scalar) { values ("0.0318"); }
      }
    }
  }
}
