// ----------------------------------------------------------------------------
// liberty_table.cpp  cell, timing group and table queries
// ----------------------------------------------------------------------------
#include "liberty/liberty_table.h"

#include "common/error.h"
#include "liberty/lookup.h"

namespace sneakpulse {

namespace {

const LibertyGroup *find_template(const LibertyGroup &library, const std::string &name) {
  for (const char *type : {"lu_table_template", "power_lut_template", "output_current_template"})
    if (const LibertyGroup *found = library.group(type, name)) return found;
  return nullptr;
}

std::string attribute_text(const LibertyGroup &group, const std::string &name) {
  const LibertyAttribute *attribute = group.attribute(name);
  if (!attribute || attribute->values.empty()) return std::string();
  return attribute->values.front();
}

std::vector<double> index_of(const LibertyFile &file, const LibertyGroup &group,
                             const char *name) {
  const LibertyAttribute *attribute = group.attribute(name);
  if (!attribute) return {};
  if (attribute->values.size() != 1)
    throw Error(liberty_where(file, attribute->line) + ": " + name +
                ": expected one quoted list");
  return liberty_number_list(file, *attribute, attribute->values.front());
}

}  // namespace

// ----------------------------------------------------------------------------
// Cells and timing groups
// ----------------------------------------------------------------------------
const LibertyGroup &liberty_cell(const LibertyFile &file, const std::string &cell) {
  const LibertyGroup *found = file.library.group("cell", cell);
  if (!found) throw Error(file.path + ": cell '" + cell + "' is not in the library");
  return *found;
}

std::vector<LibertyTiming> liberty_timings(const LibertyGroup &cell) {
  std::vector<LibertyTiming> timings;
  auto add_pin = [&timings](const LibertyGroup &pin) {
    for (const std::string &name : pin.names)
      for (const LibertyGroup *timing : pin.groups_of("timing"))
        timings.push_back({name, timing});
  };

  for (const LibertyGroup &child : cell.groups) {
    if (child.type == "pin") add_pin(child);
    if (child.type == "bus" || child.type == "bundle")
      for (const LibertyGroup *pin : child.groups_of("pin")) add_pin(*pin);
  }
  return timings;
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------
void liberty_table_index(const LibertyFile &file, const LibertyGroup &table,
                         std::vector<double> &index_1, std::vector<double> &index_2) {
  index_1 = index_of(file, table, "index_1");
  index_2 = index_of(file, table, "index_2");

  std::string template_name = table.name();
  if (template_name.empty() || template_name == "scalar") return;
  const LibertyGroup *pattern = find_template(file.library, template_name);
  if (!pattern) {
    if (!index_1.empty()) return;
    throw Error(liberty_where(file, table.line) + ": " + table.type + ": template '" +
                template_name + "' is not in the library");
  }
  if (index_1.empty()) index_1 = index_of(file, *pattern, "index_1");
  if (index_2.empty()) index_2 = index_of(file, *pattern, "index_2");
}

Table2D liberty_table(const LibertyFile &file, const LibertyGroup &table) {
  Table2D result;
  liberty_table_index(file, table, result.index1, result.index2);

  const LibertyAttribute *values = table.attribute("values");
  if (!values)
    throw Error(liberty_where(file, table.line) + ": " + table.type + ": no values");
  for (const std::string &row : values->values) {
    std::vector<double> numbers = liberty_number_list(file, *values, row);
    if (result.index2.empty())
      for (double number : numbers) result.values.push_back({number});
    else
      result.values.push_back(numbers);
  }

  try {
    check_table(result);
  } catch (const Error &error) {
    throw Error(liberty_where(file, table.line) + ": " + table.type + ": " + error.what());
  }
  return result;
}

Table2D read_liberty_table(const std::string &path, const std::string &cell,
                           const std::string &pin, const std::string &related_pin,
                           const std::string &timing_type, const std::string &table) {
  LibertyFile file = read_liberty(path, LibertyReadOptions{});
  std::string arc = cell + " " + pin + " from " + related_pin + " " + timing_type;

  const LibertyGroup *match = nullptr;
  for (const LibertyTiming &timing : liberty_timings(liberty_cell(file, cell))) {
    if (timing.pin != pin) continue;
    if (attribute_text(*timing.group, "related_pin") != related_pin) continue;
    if (attribute_text(*timing.group, "timing_type") != timing_type) continue;
    if (match)
      throw Error(liberty_where(file, timing.group->line) + ": more than one timing group for " +
                  arc);
    match = timing.group;
  }
  if (!match) throw Error(path + ": no timing group for " + arc);

  std::vector<const LibertyGroup *> tables = match->groups_of(table);
  if (tables.empty())
    throw Error(liberty_where(file, match->line) + ": no " + table + " table for " + arc);
  if (tables.size() > 1)
    throw Error(liberty_where(file, match->line) + ": more than one " + table +
                " table for " + arc);
  return liberty_table(file, *tables.front());
}

}  // namespace sneakpulse
