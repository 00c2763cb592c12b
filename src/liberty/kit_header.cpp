// ----------------------------------------------------------------------------
// kit_header.cpp  kit Liberty header and timing group index vectors
// ----------------------------------------------------------------------------
#include "liberty/kit_header.h"

#include <cmath>

#include "common/error.h"
#include "liberty/liberty_parser.h"
#include "liberty/liberty_table.h"

namespace sneakpulse {

namespace {

LibertyFile read_kit(const std::string &path) {
  LibertyReadOptions options;
  options.drop_values = true;
  LibertyFile file = read_liberty(path, options);
  if (file.library.type != "library")
    throw Error(liberty_where(file, file.library.line) + ": top group is '" +
                file.library.type + "', not 'library'");
  return file;
}

const LibertyAttribute &required(const LibertyFile &file, const LibertyGroup &group,
                                 const std::string &key) {
  const LibertyAttribute *attribute = group.attribute(key);
  if (!attribute)
    throw Error(liberty_where(file, group.line) + ": " + key + " is missing from " +
                group.type + " '" + group.name() + "'");
  if (attribute->values.empty())
    throw Error(liberty_where(file, attribute->line) + ": " + key + " has no value");
  return *attribute;
}

double required_number(const LibertyFile &file, const LibertyGroup &group,
                       const std::string &key) {
  return liberty_number(file, required(file, group, key));
}

std::string required_text(const LibertyFile &file, const LibertyGroup &group,
                          const std::string &key) {
  return required(file, group, key).values.front();
}

std::string optional_text(const LibertyGroup &group, const std::string &key) {
  const LibertyAttribute *attribute = group.attribute(key);
  if (!attribute || attribute->values.empty()) return std::string();
  return attribute->values.front();
}

}  // namespace

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------
KitHeader read_kit_header(const std::string &path) {
  LibertyFile file = read_kit(path);
  const LibertyGroup &library = file.library;

  KitHeader header;
  header.file = path;
  header.library_name = library.name();

  // Thresholds and derate
  Thresholds &thresholds = header.thresholds;
  thresholds.input_rise_pct      = required_number(file, library, "input_threshold_pct_rise");
  thresholds.input_fall_pct      = required_number(file, library, "input_threshold_pct_fall");
  thresholds.output_rise_pct     = required_number(file, library, "output_threshold_pct_rise");
  thresholds.output_fall_pct     = required_number(file, library, "output_threshold_pct_fall");
  thresholds.slew_lower_rise_pct = required_number(file, library, "slew_lower_threshold_pct_rise");
  thresholds.slew_lower_fall_pct = required_number(file, library, "slew_lower_threshold_pct_fall");
  thresholds.slew_upper_rise_pct = required_number(file, library, "slew_upper_threshold_pct_rise");
  thresholds.slew_upper_fall_pct = required_number(file, library, "slew_upper_threshold_pct_fall");
  thresholds.slew_derate         = required_number(file, library, "slew_derate_from_library");

  // Units
  Units &units = header.units;
  units.time               = required_text(file, library, "time_unit");
  units.voltage            = required_text(file, library, "voltage_unit");
  units.current            = required_text(file, library, "current_unit");
  units.pulling_resistance = required_text(file, library, "pulling_resistance_unit");
  units.leakage_power      = required_text(file, library, "leakage_power_unit");
  const LibertyAttribute &load = required(file, library, "capacitive_load_unit");
  units.capacitive_load_scale = liberty_number(file, load, 0);
  if (load.values.size() != 2)
    throw Error(liberty_where(file, load.line) +
                ": capacitive_load_unit: expected a scale and a unit");
  units.capacitive_load_unit = load.values[1];

  // Operating conditions
  header.default_operating_conditions =
      required_text(file, library, "default_operating_conditions");
  const LibertyGroup *conditions =
      library.group("operating_conditions", header.default_operating_conditions);
  if (!conditions)
    throw Error(path + ": operating_conditions '" + header.default_operating_conditions +
                "' named by default_operating_conditions is missing");
  OperatingConditions &operating = header.operating_conditions;
  operating.name        = header.default_operating_conditions;
  operating.process     = required_number(file, *conditions, "process");
  operating.voltage     = required_number(file, *conditions, "voltage");
  operating.temperature = required_number(file, *conditions, "temperature");
  operating.tree_type   = optional_text(*conditions, "tree_type");

  // Supplies and nominal conditions
  for (const LibertyAttribute &attribute : library.attributes) {
    if (attribute.name != "voltage_map") continue;
    if (attribute.values.size() != 2)
      throw Error(liberty_where(file, attribute.line) +
                  ": voltage_map: expected a supply name and a voltage");
    header.voltage_map.emplace_back(attribute.values[0], liberty_number(file, attribute, 1));
  }
  if (header.voltage_map.empty()) throw Error(path + ": voltage_map is missing");

  header.nom_process            = required_number(file, library, "nom_process");
  header.nom_voltage            = required_number(file, library, "nom_voltage");
  header.nom_temperature        = required_number(file, library, "nom_temperature");
  header.default_max_transition = required_number(file, library, "default_max_transition");
  return header;
}

// ----------------------------------------------------------------------------
// Timing groups
// ----------------------------------------------------------------------------
std::vector<KitTimingGroup> read_kit_timing_groups(const std::string &path,
                                                   const std::string &cell) {
  LibertyFile file = read_kit(path);

  std::vector<KitTimingGroup> groups;
  for (const LibertyTiming &timing : liberty_timings(liberty_cell(file, cell))) {
    const LibertyGroup &group = *timing.group;
    KitTimingGroup kit;
    kit.pin          = timing.pin;
    kit.related_pin  = optional_text(group, "related_pin");
    kit.timing_type  = optional_text(group, "timing_type");
    kit.timing_sense = optional_text(group, "timing_sense");
    if (const LibertyAttribute *degrade = group.attribute("violation_delay_degrade_pct"))
      kit.violation_delay_degrade_pct = liberty_number(file, *degrade);

    // Every child group named after a template is a table
    for (const LibertyGroup &table : group.groups) {
      if (table.names.size() != 1) continue;
      std::vector<double> index_1, index_2;
      liberty_table_index(file, table, index_1, index_2);
      kit.index_1[table.type] = index_1;
      if (!index_2.empty()) kit.index_2[table.type] = index_2;
    }
    groups.push_back(std::move(kit));
  }
  return groups;
}

// ----------------------------------------------------------------------------
// Ramp
// ----------------------------------------------------------------------------
double ramp_full_swing(const Thresholds &thresholds, double slew, bool rising) {
  double lower = rising ? thresholds.slew_lower_rise_pct : thresholds.slew_lower_fall_pct;
  double upper = rising ? thresholds.slew_upper_rise_pct : thresholds.slew_upper_fall_pct;
  const char *edge = rising ? "rise" : "fall";

  if (!(lower >= 0 && upper <= 100 && upper > lower))
    throw Error(std::string("slew thresholds (") + edge + ") " + std::to_string(lower) +
                " to " + std::to_string(upper) + "% do not span a ramp");
  if (!(thresholds.slew_derate > 0) || !std::isfinite(thresholds.slew_derate))
    throw Error("slew_derate_from_library " + std::to_string(thresholds.slew_derate) +
                " is not positive");
  if (!(slew >= 0) || !std::isfinite(slew))
    throw Error("slew " + std::to_string(slew) + " is not a non-negative number");
  return slew * thresholds.slew_derate / ((upper - lower) / 100.0);
}

}  // namespace sneakpulse
