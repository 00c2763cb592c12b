// ----------------------------------------------------------------------------
// kit_header.h  conventions read from the kit Liberty header
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sneakpulse {

struct Thresholds {
  double input_rise_pct = 0;        // input_threshold_pct_rise
  double input_fall_pct = 0;        // input_threshold_pct_fall
  double output_rise_pct = 0;       // output_threshold_pct_rise
  double output_fall_pct = 0;       // output_threshold_pct_fall
  double slew_lower_rise_pct = 0;   // slew_lower_threshold_pct_rise
  double slew_lower_fall_pct = 0;   // slew_lower_threshold_pct_fall
  double slew_upper_rise_pct = 0;   // slew_upper_threshold_pct_rise
  double slew_upper_fall_pct = 0;   // slew_upper_threshold_pct_fall
  double slew_derate = 0;           // slew_derate_from_library
};

struct Units {
  std::string time;                 // time_unit, "1ns"
  std::string voltage;              // voltage_unit, "1V"
  std::string current;              // current_unit, "1mA"
  std::string pulling_resistance;   // pulling_resistance_unit, "1kohm"
  std::string leakage_power;        // leakage_power_unit, "1nW"
  double capacitive_load_scale = 0; // capacitive_load_unit (1.0, "pf")
  std::string capacitive_load_unit;
};

struct OperatingConditions {
  std::string name;
  double process = 0;
  double voltage = 0;
  double temperature = 0;
  std::string tree_type;
};

// One timing group of a kit cell: its pin, related pin, type and the index
// vectors of each table it holds; table values are never read
struct KitTimingGroup {
  std::string pin;
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  std::map<std::string, std::vector<double>> index_1;   // table name -> index_1
  std::map<std::string, std::vector<double>> index_2;   // table name -> index_2
  double violation_delay_degrade_pct = -1;              // -1 where absent
};

struct KitHeader {
  std::string file;
  std::string library_name;
  Thresholds thresholds;
  Units units;
  OperatingConditions operating_conditions;
  std::string default_operating_conditions;
  std::vector<std::pair<std::string, double>> voltage_map;  // in file order
  double nom_process = 0;
  double nom_voltage = 0;
  double nom_temperature = 0;
  double default_max_transition = 0;
};

// Reading; each throws Error naming the file and the key on a missing file,
// a missing attribute or a garbled number
KitHeader read_kit_header(const std::string &path);
std::vector<KitTimingGroup> read_kit_timing_groups(const std::string &path,
                                                   const std::string &cell);

// Full swing of the input ramp for a Liberty slew: slew x derate / (upper - lower)
double ramp_full_swing(const Thresholds &thresholds, double slew, bool rising);

}  // namespace sneakpulse
