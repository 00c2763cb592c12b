// ----------------------------------------------------------------------------
// writer.cpp  Liberty file of one cell and corner
// ----------------------------------------------------------------------------
#include "liberty/writer.h"

#include <tcl.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "char/step_check.h"
#include "char/unseen.h"
#include "liberty/lookup.h"

namespace sneakpulse {

namespace {

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------
std::string join(const std::vector<std::string> &words, const std::string &separator) {
  std::string text;
  for (size_t i = 0; i < words.size(); ++i) {
    if (i) text += separator;
    text += words[i];
  }
  return text;
}

std::string number_text(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

bool contains(const std::vector<std::string> &words, const std::string &word) {
  return std::find(words.begin(), words.end(), word) != words.end();
}

std::string read_file(const std::string &path) {
  std::ifstream stream(path);
  if (!stream) throw Error(path + ": cannot be read");
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------
const std::vector<std::string> kClockToQTables = {"cell_rise", "cell_fall", "rise_transition",
                                                  "fall_transition"};

std::vector<double> read_axis(const DictView &view, const std::string &key) {
  std::vector<double> axis = view.numbers(key);
  if (axis.size() < 2) throw Error(view.where(key) + "needs at least two points");
  for (size_t i = 0; i < axis.size(); ++i) {
    if (axis[i] <= 0) throw Error(view.where(key) + "point " + std::to_string(i) + " is not positive");
    if (i && axis[i] <= axis[i - 1])
      throw Error(view.where(key) + "point " + std::to_string(i) + " does not increase");
  }
  return axis;
}

bool on_axis(const std::vector<double> &axis, double value) {
  return std::any_of(axis.begin(), axis.end(), [&](double point) {
    return std::fabs(point - value) <= 1e-9 * std::max(std::fabs(point), std::fabs(value));
  });
}

// What each value of a table must be. A named value must be positive, and a
// value of any sign has no name.
struct ValueRule {
  std::string name;           // delay, transition, clock-to-Q, pulse width
  std::string unit;           // of the value
  double least = 0;           // smallest value that can be told from zero
};

const std::string kNs = "ns";
const std::string kPf = "pF";

// A transition under the step check's floor cannot be told from zero
const ValueRule kDelayRule{"delay", kNs, 0};
const ValueRule kTransitionRule{"transition", kNs, kTimeStepBound.floor};
const ValueRule kAnySignRule{"", kNs, 0};

void check_value(double value, const ValueRule &rule, const std::string &where) {
  if (rule.name.empty()) return;
  if (!(value > 0))
    throw ImpossibleResult(where + number_text(value) + " " + rule.unit + " is not a positive " + rule.name);
  if (value < rule.least)
    throw ImpossibleResult(where + number_text(value) + " " + rule.unit + " " + rule.name +
                           " is below the step check's resolution of " + number_text(rule.least) + " " +
                           rule.unit);
}

// Rows along index_1, with each value named by its row, its column and the
// point of the two indices
Table2D read_table(const DictView &view, const std::string &name, const std::vector<double> &index_1,
                   const std::vector<double> &index_2, const std::string &unit_2, const ValueRule &rule) {
  Table2D table;
  table.index1 = index_1;
  table.index2 = index_2;
  std::vector<Tcl_Obj *> rows = list_elements(view.get(name), view.label(name));
  if (rows.size() != index_1.size())
    throw Error(view.where(name) + "holds " + std::to_string(rows.size()) + " rows, index_1 holds " +
                std::to_string(index_1.size()));
  for (size_t i = 0; i < rows.size(); ++i) {
    std::string row_label = view.label(name + " row " + std::to_string(i));
    std::string row_where = row_label + ": ";
    std::vector<Tcl_Obj *> elements = list_elements(rows[i], row_label);
    std::vector<double> values;
    for (Tcl_Obj *element : elements) values.push_back(DictView::parsed(element, row_where));
    if (values.size() != index_2.size())
      throw Error(row_where + "holds " + std::to_string(values.size()) + " values, index_2 holds " +
                  std::to_string(index_2.size()));
    for (size_t j = 0; j < values.size(); ++j) {
      std::string where = row_label + " value " + std::to_string(j) + " (" + number_text(index_1[i]) + " ns, " +
                          number_text(index_2[j]) + " " + unit_2 + "): ";
      DictView::finite(elements[j], values[j], where);
      check_value(values[j], rule, where);
    }
    table.values.push_back(values);
  }
  return table;
}

// One value per index_1 point
std::vector<double> read_row(const DictView &view, const std::string &name, const std::vector<double> &index_1,
                             const ValueRule &rule) {
  std::vector<Tcl_Obj *> elements = list_elements(view.get(name), view.label(name));
  std::vector<double> values;
  for (Tcl_Obj *element : elements) values.push_back(DictView::parsed(element, view.where(name)));
  if (values.size() != index_1.size())
    throw Error(view.where(name) + "holds " + std::to_string(values.size()) + " values, index_1 holds " +
                std::to_string(index_1.size()));
  for (size_t i = 0; i < values.size(); ++i) {
    std::string where = view.label(name) + " value " + std::to_string(i) + " (" + number_text(index_1[i]) + " ns): ";
    DictView::finite(elements[i], values[i], where);
    check_value(values[i], rule, where);
  }
  return values;
}

void check_added(const DictView &refinement, const std::vector<double> &index_1,
                 const std::vector<double> &index_2) {
  for (const std::string &axis : {std::string("added_1"), std::string("added_2")}) {
    const std::vector<double> &index = axis == "added_1" ? index_1 : index_2;
    for (double point : refinement.numbers(axis))
      if (!on_axis(index, point))
        throw Error(refinement.where(axis) + "point " + number_text(point) + " is not on index_" +
                    axis.substr(6));
  }
}

std::string worst_text(const DictView &worst) {
  std::vector<double> at = worst.numbers("at");
  if (at.size() != 2) throw Error(worst.where("at") + "needs a slew and a load");
  char text[160];
  std::snprintf(text, sizeof text, "error %.4g ps (%.4g%%) at %.6g ns, %.6g pF",
                worst.number("error_ps"), worst.number("error_pct"), at[0], at[1]);
  return text;
}

ClockToQRecord parse_clock_to_q(const DictView &view) {
  ClockToQRecord result;
  result.source = view.source();
  result.corner = view.text("corner");
  result.netlist = view.text("netlist");
  result.cell = view.text("cell");
  result.related = view.text("related");
  result.pin = view.text("pin");
  result.index_1 = read_axis(view, "index_1");
  result.index_2 = read_axis(view, "index_2");

  // Tables
  for (const std::string &name : kClockToQTables) {
    bool transition = name.find("transition") != std::string::npos;
    result.tables.emplace_back(name, read_table(view, name, result.index_1, result.index_2, kPf,
                                                transition ? kTransitionRule : kDelayRule));
  }

  // Refinement
  DictView refinement = view.dict("refinement");
  check_added(refinement, result.index_1, result.index_2);
  result.misses = refinement.words("misses");
  for (const std::string &name : result.misses) {
    if (!contains(kClockToQTables, name))
      throw Error(refinement.where("misses") + name + " is not a clock_to_q table");
    if (std::count(result.misses.begin(), result.misses.end(), name) > 1)
      throw Error(refinement.where("misses") + name + " is listed twice");
    result.worst[name] = worst_text(refinement.dict("worst").dict(name));
  }
  return result;
}

PinCapacitanceRecord parse_pin_capacitance(const DictView &view) {
  PinCapacitanceRecord result;
  result.source = view.source();
  result.corner = view.text("corner");
  result.netlist = view.text("netlist");
  result.cell = view.text("cell");
  result.slew = view.number("slew");
  if (result.slew <= 0) throw Error(view.where("slew") + "is not positive");
  DictView pins = view.dict("pins");
  for (const auto &entry : pins.entries()) {
    DictView pin = pins.dict(entry.first);
    PinCapacitanceFigures capacitance;
    capacitance.rise = pin.number("rise_capacitance");
    capacitance.fall = pin.number("fall_capacitance");
    capacitance.capacitance = pin.number("capacitance");
    for (const auto &[key, value] : {std::pair<std::string, double>{"rise_capacitance", capacitance.rise},
                                     {"fall_capacitance", capacitance.fall},
                                     {"capacitance", capacitance.capacitance}})
      if (!(value > 0)) throw ImpossibleResult(pin.where(key) + number_text(value) + " pF is not positive");
    result.pins[entry.first] = capacitance;
  }
  if (result.pins.empty()) throw Error(view.where("pins") + "holds no pin");
  return result;
}

const std::map<std::string, std::pair<std::string, std::string>> kConstraintKinds = {
    {"setup_rise", {"setup", "rise"}},
    {"setup_fall", {"setup", "fall"}},
    {"hold_rise", {"hold", "rise"}},
    {"hold_fall", {"hold", "fall"}},
};

ConstraintRecord parse_constraint(const DictView &view, const std::string &kind) {
  ConstraintRecord result;
  result.source = view.source();
  result.kind = kind;
  result.arc_kind = kConstraintKinds.at(kind).first;
  result.corner = view.text("corner");
  result.netlist = view.text("netlist");
  result.cell = view.text("cell");
  result.related = view.text("related");
  result.pin = view.text("pin");

  // Kind, timing type and edge must tell the same story
  result.timing_type = view.text("timing_type");
  if (result.timing_type.rfind(result.arc_kind + "_", 0) != 0)
    throw Error(view.where("timing_type") + "'" + result.timing_type + "' is not a " + result.arc_kind +
                " timing type, as kind " + kind + " needs");
  result.edge = view.text("edge");
  if (result.edge != kConstraintKinds.at(kind).second)
    throw Error(view.where("edge") + "'" + result.edge + "' is not the edge of kind " + kind);

  // Tables
  std::vector<double> index_1 = read_axis(view, "index_1");
  std::vector<double> index_2 = read_axis(view, "index_2");
  result.table = read_table(view, "values", index_1, index_2, kNs, kAnySignRule);
  read_row(view, "reference", index_1, {"clock-to-Q", kNs, 0});

  // Refinement
  DictView refinement = view.dict("refinement");
  check_added(refinement, index_1, index_2);
  if (refinement.number("checked") < 0) throw Error(refinement.where("checked") + "is negative");
  double bound = refinement.number("bound_ps");
  if (!(bound > 0)) throw Error(refinement.where("bound_ps") + "is not positive");
  std::string missed = refinement.text("missed");
  if (missed != "0" && missed != "1")
    throw Error(refinement.where("missed") + "'" + missed + "' is not 0 or 1");
  result.missed = missed == "1";
  std::vector<double> error = refinement.numbers("error_ps");
  std::vector<double> at = refinement.numbers("at");
  if (result.missed || !error.empty() || !at.empty()) {
    if (error.size() != 1) throw Error(refinement.where("error_ps") + "needs one error");
    if (at.size() != 2) throw Error(refinement.where("at") + "needs a related and a constrained transition");
  }
  if (result.missed) {
    char text[160];
    std::snprintf(text, sizeof text, "refinement error %.4g ps at %.6g ns, %.6g ns (bound %.4g ps)", error[0],
                  at[0], at[1], bound);
    result.refinement_miss = text;
  }

  // Points off the final grid
  std::vector<Tcl_Obj *> points = list_elements(view.get("unseen"), view.label("unseen"));
  if (points.empty()) throw Error(view.where("unseen") + "holds no point");
  for (size_t i = 0; i < points.size(); ++i) {
    std::string label = view.label("unseen point " + std::to_string(i));
    std::vector<double> values;
    for (Tcl_Obj *element : list_elements(points[i], label))
      values.push_back(DictView::to_number(element, label + ": "));
    if (values.size() != 3)
      throw Error(label + ": holds " + std::to_string(values.size()) +
                  " values, needs related, constrained and simulated");
    if (!(values[0] > 0) || !(values[1] > 0)) throw Error(label + ": a transition is not positive");
    result.unseen.push_back({values[0], values[1], values[2]});
  }

  // The job's points must be those of the grid written. The tolerance allows
  // for the 10 digits of the result file.
  std::vector<std::pair<double, double>> grid_points;
  try {
    grid_points = unseen_points(index_1, index_2);
  } catch (const Error &error) {
    throw Error(view.where("unseen") + error.what());
  }
  if (result.unseen.size() != grid_points.size())
    throw ImpossibleResult(view.where("unseen") + "holds " + std::to_string(result.unseen.size()) +
                           " points, the grid has " + std::to_string(grid_points.size()));
  auto same = [](double a, double b) { return std::fabs(a - b) <= 1e-7 * std::max(std::fabs(a), std::fabs(b)); };
  for (size_t i = 0; i < grid_points.size(); ++i) {
    const UnseenPoint &point = result.unseen[i];
    const auto &[related, constrained] = grid_points[i];
    if (!same(point.related, related) || !same(point.constrained, constrained))
      throw ImpossibleResult(view.label("unseen point " + std::to_string(i)) + ": (" +
                             number_text(point.related) + ", " + number_text(point.constrained) +
                             ") is not the grid's unseen point (" + number_text(related) + ", " +
                             number_text(constrained) + ")");
  }
  return result;
}

PulseWidthRecord parse_pulse_width(const DictView &view) {
  PulseWidthRecord result;
  result.source = view.source();
  result.corner = view.text("corner");
  result.netlist = view.text("netlist");
  result.cell = view.text("cell");
  result.timing_type = view.text("timing_type");
  if (result.timing_type != "min_pulse_width")
    throw Error(view.where("timing_type") + "'" + result.timing_type + "' is not min_pulse_width");
  result.related = view.text("related");
  result.pin = view.text("pin");
  result.index_1 = read_axis(view, "index_1");
  const ValueRule width{"pulse width", kNs, 0};
  result.high = read_row(view, "high", result.index_1, width);
  result.low = read_row(view, "low", result.index_1, width);
  read_row(view, "reference", result.index_1, {"clock-to-Q", kNs, 0});

  // Refinement: the worst midpoint or ideal-clock error of each table
  DictView refinement = view.dict("refinement");
  for (double point : refinement.numbers("added"))
    if (!on_axis(result.index_1, point))
      throw Error(refinement.where("added") + "point " + number_text(point) + " is not on index_1");
  double bound_pct = refinement.number("bound_pct");
  double bound_ps = refinement.number("bound_ps");
  if (!(bound_pct > 0) || !(bound_ps > 0))
    throw Error(refinement.where("bound_pct") + "the bound is not positive");
  for (const std::string &level : refinement.words("misses")) {
    if (level != "high" && level != "low")
      throw Error(refinement.where("misses") + level + " is not high or low");
    if (result.refinement_misses.count(level)) throw Error(refinement.where("misses") + level + " is listed twice");
    DictView worst = refinement.dict("worst").dict(level);
    double at = worst.number("at");
    char text[200];
    std::snprintf(text, sizeof text, "refinement error %.4g ps at %s (bound %.4g ps)", worst.number("error_ps"),
                  at > 0 ? (number_text(at) + " ns").c_str() : "the ideal clock", worst.number("bound_ps"));
    result.refinement_misses[level] = text;
  }

  // Points off the final grid, which must be those of the grid written
  std::vector<double> slews;
  try {
    slews = pulse_unseen_slews(result.index_1);
  } catch (const Error &error) {
    throw Error(view.where("unseen") + error.what());
  }
  std::vector<Tcl_Obj *> points = list_elements(view.get("unseen"), view.label("unseen"));
  if (points.size() != slews.size())
    throw ImpossibleResult(view.where("unseen") + "holds " + std::to_string(points.size()) + " points, the grid has " +
                           std::to_string(slews.size()));
  for (size_t i = 0; i < points.size(); ++i) {
    std::string label = view.label("unseen point " + std::to_string(i));
    std::vector<double> values;
    for (Tcl_Obj *element : list_elements(points[i], label)) values.push_back(DictView::to_number(element, label + ": "));
    if (values.size() != 3) throw Error(label + ": holds " + std::to_string(values.size()) + " values, needs slew, high and low");
    if (std::fabs(values[0] - slews[i]) > 1e-7 * std::max(std::fabs(values[0]), std::fabs(slews[i])))
      throw ImpossibleResult(label + ": " + number_text(values[0]) + " ns is not the grid's unseen slew " +
                             number_text(slews[i]) + " ns");
    if (on_axis(result.index_1, slews[i]))
      throw Error(label + ": " + number_text(slews[i]) + " ns lies on index_1, so it is not unseen");
    check_value(values[1], width, label + " high: ");
    check_value(values[2], width, label + " low: ");
    result.unseen.push_back({slews[i], values[1], values[2]});
  }
  if (view.number("ideal_ramp_ps") != kIdealClockRamp * 1000)
    throw Error(view.where("ideal_ramp_ps") + number_text(view.number("ideal_ramp_ps")) + " ps is not the " +
                number_text(kIdealClockRamp * 1000) + " ps ramp of the ideal clock");
  return result;
}

// ----------------------------------------------------------------------------
// Liberty text
// ----------------------------------------------------------------------------
std::string numbers_text(const std::vector<double> &values) {
  std::vector<std::string> words;
  for (double value : values) words.push_back(number_text(value));
  return "\"" + join(words, ", ") + "\"";
}

std::string in_quotes(const std::string &text) { return "\"" + text + "\""; }

std::string template_name(const std::string &family, size_t rows, size_t columns) {
  return "sneakpulse_" + family + "_" + std::to_string(rows) + "x" + std::to_string(columns);
}

std::string pulse_template_name(size_t points) { return "sneakpulse_pulse_" + std::to_string(points); }

class LibertyStream {
 public:
  void line(int depth, const std::string &text) {
    out_ << std::string(2 * depth, ' ') << text << "\n";
  }
  void attribute(int depth, const std::string &name, const std::string &value) {
    line(depth, name + " : " + value + ";");
  }
  void open(int depth, const std::string &group) { line(depth, group + " {"); }
  void close(int depth) { line(depth, "}"); }
  void blank() { out_ << "\n"; }
  std::string text() const { return out_.str(); }

  void table(int depth, const std::string &name, const std::string &family, const Table2D &table) {
    open(depth, name + " (" + in_quotes(template_name(family, table.index1.size(), table.index2.size())) + ")");
    line(depth + 1, "index_1 (" + numbers_text(table.index1) + ");");
    line(depth + 1, "index_2 (" + numbers_text(table.index2) + ");");
    for (size_t i = 0; i < table.values.size(); ++i) {
      std::string head = i ? "        " : "values (";
      std::string tail = i + 1 < table.values.size() ? ", \\" : ");";
      line(depth + 1, head + numbers_text(table.values[i]) + tail);
    }
    close(depth);
  }

  void row(int depth, const std::string &name, const std::vector<double> &index,
           const std::vector<double> &values) {
    open(depth, name + " (" + in_quotes(pulse_template_name(index.size())) + ")");
    line(depth + 1, "index_1 (" + numbers_text(index) + ");");
    line(depth + 1, "values (" + numbers_text(values) + ");");
    close(depth);
  }

 private:
  std::ostringstream out_;
};

void check_header(const KitHeader &header, const std::string &conditions) {
  const Thresholds &t = header.thresholds;
  const std::string where = header.file + ": ";
  for (const auto &[name, value] :
       {std::pair<std::string, double>{"input_threshold_pct_rise", t.input_rise_pct},
        {"input_threshold_pct_fall", t.input_fall_pct},
        {"output_threshold_pct_rise", t.output_rise_pct},
        {"output_threshold_pct_fall", t.output_fall_pct}})
    if (!(value > 0 && value < 100))
      throw Error(where + name + " " + number_text(value) + " is not within (0, 100)");
  if (!(t.slew_lower_rise_pct >= 0 && t.slew_lower_rise_pct < t.slew_upper_rise_pct &&
        t.slew_upper_rise_pct <= 100))
    throw Error(where + "slew thresholds of the rising edge (" + number_text(t.slew_lower_rise_pct) +
                ", " + number_text(t.slew_upper_rise_pct) + ") are not ordered within 0 to 100");
  if (!(t.slew_lower_fall_pct >= 0 && t.slew_lower_fall_pct < t.slew_upper_fall_pct &&
        t.slew_upper_fall_pct <= 100))
    throw Error(where + "slew thresholds of the falling edge (" + number_text(t.slew_lower_fall_pct) +
                ", " + number_text(t.slew_upper_fall_pct) + ") are not ordered within 0 to 100");
  if (!(t.slew_derate > 0)) throw Error(where + "slew_derate_from_library is not positive");

  // Results are in ns and pF and are written as they stand
  if (header.units.time != "1ns")
    throw Error(where + "time_unit '" + header.units.time + "' is not 1ns, the unit of the results");
  std::string load_unit = header.units.capacitive_load_unit;
  std::transform(load_unit.begin(), load_unit.end(), load_unit.begin(), ::tolower);
  if (header.units.capacitive_load_scale != 1.0 || load_unit != "pf")
    throw Error(where + "capacitive_load_unit (" + number_text(header.units.capacitive_load_scale) + ", " +
                header.units.capacitive_load_unit + ") is not (1, pf), the unit of the results");
  if (header.units.voltage.empty()) throw Error(where + "voltage_unit is missing");

  if (header.operating_conditions.name != conditions)
    throw Error(where + "operating_conditions '" + header.operating_conditions.name +
                "' differ from the conditions asked for, '" + conditions + "'");
  if (header.default_operating_conditions.empty())
    throw Error(where + "default_operating_conditions is missing");
  if (header.voltage_map.empty()) throw Error(where + "voltage_map is missing");
  if (!(header.nom_voltage > 0)) throw Error(where + "nom_voltage is not positive");
}

// Arc of the cell definition that a result belongs to
const CellArc &arc_of(const CellDefinition &cell, const ClockToQRecord &result) {
  for (const CellArc &arc : cell.arcs)
    if (arc.kind == "clock_to_q" && arc.related == result.related && arc.pin == result.pin) return arc;
  throw Error(result.source + ": arc " + result.related + " to " + result.pin + " is not a clock_to_q arc of " +
              cell.source);
}

const CellArc &arc_of(const CellDefinition &cell, const ConstraintRecord &result) {
  for (const CellArc &arc : cell.arcs) {
    if (arc.kind != result.arc_kind || arc.related != result.related || arc.pin != result.pin) continue;
    if (arc.timing_type != result.timing_type)
      throw Error(result.source + ": key timing_type: '" + result.timing_type + "' differs from '" +
                  arc.timing_type + "' of the " + arc.kind + " arc of " + cell.source);
    return arc;
  }
  throw Error(result.source + ": arc " + result.related + " to " + result.pin + " is not a " + result.arc_kind +
              " arc of " + cell.source);
}

const CellArc &arc_of(const CellDefinition &cell, const PulseWidthRecord &result) {
  for (const CellArc &arc : cell.arcs)
    if (arc.kind == "min_pulse_width" && arc.related == result.related && arc.pin == result.pin) return arc;
  throw Error(result.source + ": arc " + result.related + " to " + result.pin +
              " is not a min_pulse_width arc of " + cell.source);
}

void check_results(const LibertyCell &input) {
  const CellDefinition &cell = input.cell;
  const CellResults &results = input.results;
  if (results.pin_capacitance.size() != 1)
    throw Error(cell.name + ": needs exactly one pin_capacitance result, has " +
                std::to_string(results.pin_capacitance.size()));
  const PinCapacitanceRecord &capacitance = results.pin_capacitance.front();

  // One corner, netlist and cell throughout
  std::string corner = capacitance.corner;
  std::string netlist = capacitance.netlist;
  auto same = [&](const std::string &source, const std::string &key, const std::string &value,
                  const std::string &expected) {
    if (value != expected)
      throw Error(source + ": key " + key + ": '" + value + "' differs from '" + expected + "'");
  };
  auto same_run = [&](const auto &records) {
    for (const auto &result : records) {
      same(result.source, "cell", result.cell, cell.name);
      same(result.source, "corner", result.corner, corner);
      same(result.source, "netlist", result.netlist, netlist);
    }
  };
  same(capacitance.source, "cell", capacitance.cell, cell.name);
  same_run(results.clock_to_q);
  same_run(results.constraints);
  same_run(results.pulse_widths);
  if (input.conditions.rfind(corner + "_", 0) != 0)
    throw Error(capacitance.source + ": key corner: '" + corner + "' is not the corner of conditions " +
                input.conditions);

  // Every input has a capacitance, and no other pin does
  for (const std::string &pin : cell.inputs)
    if (!capacitance.pins.count(pin)) throw Error(capacitance.source + ": key pins " + pin + " is missing");
  for (const auto &entry : capacitance.pins)
    if (!contains(cell.inputs, entry.first))
      throw Error(capacitance.source + ": key pins " + entry.first + ": not an input of " + cell.name);

  // Exactly one result for each clock-to-Q arc, edge of a constraint arc and pulse width arc
  for (const CellArc &arc : cell.arcs) {
    std::string name = cell.name + ": arc " + arc.related + " to " + arc.pin + " " + arc.timing_type;
    if (arc.kind == "clock_to_q") {
      int count = 0;
      for (const ClockToQRecord &result : results.clock_to_q)
        count += result.related == arc.related && result.pin == arc.pin;
      if (count != 1)
        throw Error(cell.name + ": arc " + arc.related + " to " + arc.pin + " has " + std::to_string(count) +
                    " clock_to_q results, needs exactly one");
    } else if (arc.kind == "min_pulse_width") {
      std::vector<std::string> sources;
      for (const PulseWidthRecord &result : results.pulse_widths)
        if (result.related == arc.related && result.pin == arc.pin) sources.push_back(result.source);
      if (sources.size() != 1)
        throw Error(name + " has " + std::to_string(sources.size()) +
                    " min_pulse_width results, needs exactly one" +
                    (sources.empty() ? "" : " (" + join(sources, ", ") + ")"));
    } else {
      for (const std::string edge : {"rise", "fall"}) {
        std::vector<std::string> sources;
        for (const ConstraintRecord &result : results.constraints)
          if (result.arc_kind == arc.kind && result.related == arc.related && result.pin == arc.pin &&
              result.edge == edge)
            sources.push_back(result.source);
        if (sources.size() != 1)
          throw Error(name + " edge " + edge + " has " + std::to_string(sources.size()) + " " + arc.kind + "_" +
                      edge + " results, needs exactly one" +
                      (sources.empty() ? "" : " (" + join(sources, ", ") + ")"));
      }
    }
  }
  for (const ClockToQRecord &result : results.clock_to_q) arc_of(cell, result);
  for (const ConstraintRecord &result : results.constraints) arc_of(cell, result);
  for (const PulseWidthRecord &result : results.pulse_widths) arc_of(cell, result);
}

const Table2D &table_named(const ClockToQRecord &result, const std::string &name) {
  for (const auto &entry : result.tables)
    if (entry.first == name) return entry.second;
  throw Error(result.source + ": key " + name + " is missing");
}

// A setup or hold timing group and the tables of it that are written
struct ConstraintGroup {
  const CellArc *arc;
  std::vector<const ConstraintRecord *> tables;
};

// A min_pulse_width group and the levels of it that are written, true for
// the high pulse (rise_constraint)
struct PulseGroup {
  const PulseWidthRecord *result;
  std::vector<bool> tables;
};

// Liberty table of a constrained-pin edge
std::string constraint_table_name(const ConstraintRecord &result) {
  return result.edge == "rise" ? "rise_constraint" : "fall_constraint";
}

// An arc that ends on an output is a delay arc; constraints end on inputs
bool is_delay_arc(const CellDefinition &cell, const CellArc &arc) { return contains(cell.outputs, arc.pin); }

// Configuration of signoff that judges the library of a netlist kind
std::string signoff_name(const PinCapacitanceRecord &run) {
  static const std::map<std::string, std::string> names = {{"extracted", "sneakpulse"}, {"plain", "plain"}};
  auto found = names.find(run.netlist);
  if (found == names.end())
    throw Error(run.source + ": key netlist: '" + run.netlist +
                "' is judged by no signoff configuration, so a cell left out has no pending row");
  return found->second;
}

std::string supply_of(const CellDefinition &cell, const std::string &type) {
  for (const auto &[pin, supply_type] : cell.supplies)
    if (supply_type == type) return pin;
  throw Error(cell.source + ": key supplies: no " + type + " pin");
}

// Every parser reads cell, corner and netlist before any value
std::string remake_text(const DictView &view) {
  return "make liberty keeps a result newer than its inputs, so remake it from the project root with: rm " +
         view.source() + " && make liberty CELLS=" + view.text("cell") + " CORNER=" + view.text("corner") +
         " KIND=" + view.text("netlist");
}

}  // namespace

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------
ResultText read_result_text(const std::string &path) { return {path, read_file(path)}; }

CellResults parse_results(const std::vector<ResultText> &results) {
  tcl_ready();
  CellResults parsed;
  for (const ResultText &result : results) {
    ObjectHold object(Tcl_NewStringObj(result.text.c_str(), -1));
    DictView first(object.get(), result.source, "");
    std::string source = first.has("file") ? first.text("file") : result.source;
    DictView view(object.get(), source, "");
    std::string kind = view.text("kind");
    try {
      if (kind == "clock_to_q")
        parsed.clock_to_q.push_back(parse_clock_to_q(view));
      else if (kind == "pin_capacitance")
        parsed.pin_capacitance.push_back(parse_pin_capacitance(view));
      else if (kConstraintKinds.count(kind))
        parsed.constraints.push_back(parse_constraint(view, kind));
      else if (kind == "min_pulse_width")
        parsed.pulse_widths.push_back(parse_pulse_width(view));
      else
        throw Error(view.where("kind") + "'" + kind + "' is not a result kind that the writer knows");
    } catch (const ImpossibleResult &impossible) {
      throw Error(std::string(impossible.what()) + ". " + remake_text(view));
    }
  }
  return parsed;
}

double read_lef_area(const std::string &lef_path, const std::string &macro) {
  std::ifstream stream(lef_path);
  if (!stream) throw Error(lef_path + ": cannot be read");
  std::string word;
  bool inside = false;
  while (stream >> word) {
    if (!inside) {
      if (word == "MACRO" && stream >> word && word == macro) inside = true;
      continue;
    }
    if (word == "END" && stream >> word && word == macro) break;
    if (word != "SIZE") continue;

    std::string width_text, by, height_text, end;
    stream >> width_text >> by >> height_text >> end;
    char *width_end = nullptr, *height_end = nullptr;
    double width = std::strtod(width_text.c_str(), &width_end);
    double height = std::strtod(height_text.c_str(), &height_end);
    if (by != "BY" || end != ";" || width_text.empty() || *width_end || height_text.empty() ||
        *height_end || !(width > 0) || !(height > 0))
      throw Error(lef_path + ": MACRO " + macro + ": SIZE '" + width_text + " " + by + " " + height_text +
                  " " + end + "' is not 'SIZE width BY height ;'");
    return width * height;
  }
  if (!inside) throw Error(lef_path + ": MACRO " + macro + " is missing");
  throw Error(lef_path + ": MACRO " + macro + " has no SIZE");
}

// ----------------------------------------------------------------------------
// Unseen points
// ----------------------------------------------------------------------------
UnseenWorst unseen_worst(const Table2D &table, const std::vector<UnseenPoint> &points) {
  if (points.empty()) throw Error("no unseen point to check");
  UnseenWorst worst;
  bool first = true;
  for (const UnseenPoint &point : points) {
    double error = lookup(table, point.related, point.constrained) - point.simulated;
    if (first || std::fabs(error) > std::fabs(worst.error)) worst = {error, point};
    first = false;
  }
  return worst;
}

PulseUnseenWorst pulse_unseen_worst(const PulseWidthRecord &result, bool high) {
  if (result.unseen.empty()) throw Error(result.source + ": no unseen point to check");
  Table2D table;
  table.index1 = result.index_1;
  for (double value : high ? result.high : result.low) table.values.push_back({value});
  PulseUnseenWorst worst;
  bool first = true;
  for (const PulseUnseenWidths &point : result.unseen) {
    double simulated = high ? point.high : point.low;
    double error = lookup(table, point.slew, 0) - simulated;
    double bound = pulse_bound(simulated);
    double ratio = std::fabs(error) / bound;
    if (first || ratio > worst.ratio) worst = {error, bound, ratio, point.slew};
    first = false;
  }
  return worst;
}

// ----------------------------------------------------------------------------
// Writing
// ----------------------------------------------------------------------------
std::string liberty_library_name(const std::string &cell, const std::string &conditions) {
  return "sneakpulse_" + cell + "_" + conditions;
}

LibertyText render_liberty(const LibertyCell &input) {
  const KitHeader &header = input.header;
  const CellDefinition &cell = input.cell;
  check_header(header, input.conditions);
  check_results(input);
  if (!(input.area > 0)) throw Error(cell.name + ": area " + number_text(input.area) + " is not positive");

  LibertyText written;
  written.library_name = liberty_library_name(cell.name, input.conditions);

  // Clock-to-Q arcs kept and left out
  std::vector<const ClockToQRecord *> kept;
  std::vector<std::string> delay_lines, delay_reasons;
  for (const CellArc &arc : cell.arcs) {
    for (const ClockToQRecord &result : input.results.clock_to_q) {
      if (arc.kind != "clock_to_q" || result.related != arc.related || result.pin != arc.pin) continue;
      if (result.misses.empty()) {
        kept.push_back(&result);
        continue;
      }
      std::vector<std::string> misses;
      for (const std::string &name : result.misses) misses.push_back(name + " " + result.worst.at(name));
      std::string line = cell.name + " " + input.conditions + ": arc " + arc.related + " to " + arc.pin + " " +
                         arc.timing_type + " left out, " + join(misses, "; ");
      written.left_out.push_back(line);
      written.left_out_keys.push_back(cell.name + "/" + arc.pin + "/" + arc.timing_type);
      if (!is_delay_arc(cell, arc)) continue;
      delay_lines.push_back(line);
      delay_reasons.push_back("delay arc " + arc.related + " to " + arc.pin + " " + arc.timing_type + " misses, " +
                              join(misses, "; ") + ", in " + result.source);
    }
  }

  // Constraint tables kept and left out: a table that misses between grid
  // points or at an unseen point stays out, and its group with it once both
  // edges are out
  std::vector<ConstraintGroup> groups;
  for (const CellArc &arc : cell.arcs) {
    if (arc.kind != "setup" && arc.kind != "hold") continue;
    ConstraintGroup group{&arc, {}};
    for (const std::string edge : {"rise", "fall"}) {
      for (const ConstraintRecord &result : input.results.constraints) {
        if (result.arc_kind != arc.kind || result.related != arc.related || result.pin != arc.pin ||
            result.edge != edge)
          continue;
        std::vector<std::string> misses;
        if (result.missed) misses.push_back(result.refinement_miss);
        UnseenWorst worst = unseen_worst(result.table, result.unseen);
        if (std::fabs(worst.error) > kUnseenBoundNs) {
          char text[160];
          std::snprintf(text, sizeof text, "unseen point error %.4g ps at %.6g ns, %.6g ns (bound %.4g ps)",
                        worst.error * 1e3, worst.point.related, worst.point.constrained, kUnseenBoundNs * 1e3);
          misses.push_back(text);
        }
        std::string table = constraint_table_name(result);
        if (misses.empty()) {
          group.tables.push_back(&result);
          continue;
        }
        written.left_out.push_back(cell.name + " " + input.conditions + ": arc " + arc.related + " to " +
                                   arc.pin + " " + arc.timing_type + " " + table + " left out, " +
                                   join(misses, "; "));
        written.left_out_keys.push_back(cell.name + "/" + arc.pin + "/" + arc.timing_type + "/" + table);
      }
    }
    if (!group.tables.empty()) groups.push_back(group);
  }

  // Pulse-width tables kept and left out by the same rules, the unseen bound
  // being the specification's 5% or 2 ps
  std::vector<PulseGroup> pulses;
  for (const CellArc &arc : cell.arcs) {
    for (const PulseWidthRecord &result : input.results.pulse_widths) {
      if (arc.kind != "min_pulse_width" || result.related != arc.related || result.pin != arc.pin) continue;
      PulseGroup group{&result, {}};
      for (bool high : {true, false}) {
        const char *level = high ? "high" : "low";
        std::vector<std::string> misses;
        auto refinement = result.refinement_misses.find(level);
        if (refinement != result.refinement_misses.end()) misses.push_back(refinement->second);
        PulseUnseenWorst worst = pulse_unseen_worst(result, high);
        if (worst.ratio > 1) {
          char text[200];
          std::snprintf(text, sizeof text, "unseen point error %.4g ps at %s (bound %.4g ps)", worst.error * 1e3,
                        worst.slew > 0 ? (number_text(worst.slew) + " ns").c_str() : "the ideal clock",
                        worst.bound * 1e3);
          misses.push_back(text);
        }
        std::string table = high ? "rise_constraint" : "fall_constraint";
        if (misses.empty()) {
          group.tables.push_back(high);
          continue;
        }
        written.left_out.push_back(cell.name + " " + input.conditions + ": arc " + arc.related + " to " + arc.pin +
                                   " " + arc.timing_type + " " + table + " left out, " + join(misses, "; "));
        written.left_out_keys.push_back(cell.name + "/" + arc.pin + "/" + arc.timing_type + "/" + table);
      }
      if (!group.tables.empty()) pulses.push_back(group);
    }
  }

  // A sequential cell with no launch delay would time as a path that starts
  // at zero, so a delay arc left out takes its whole cell out
  std::string because;
  std::string row_reason;
  if (!delay_lines.empty()) {
    because = "a delay arc is left out: " + join(delay_lines, " | ");
    row_reason = join(delay_reasons, " | ");
  } else if (kept.empty() && groups.empty() && pulses.empty()) {
    because = "every arc is left out: " + join(written.left_out, " | ");
    row_reason = "every arc is left out, " + join(written.left_out, " | ");
  }
  if (!because.empty()) {
    const PinCapacitanceRecord &run = input.results.pin_capacitance.front();
    std::string key = signoff_name(run) + ":liberty:" + cell.kit_cell + "/" + run.corner + "/present";
    std::string row = key + "  left out of the " + run.netlist + " library at " + input.conditions + ", because " +
                      row_reason;
    throw CellLeftOut(cell.name, cell.name + " at " + input.conditions + " is not written, because " + because,
                      written.left_out_keys, written.left_out, row);
  }

  // Limits from the written tables. Every input takes the largest slew that
  // any written table was characterised at.
  double largest_slew = 0;
  std::map<std::string, double> largest_transition, largest_load;
  std::set<std::pair<size_t, size_t>> delay_sizes, constraint_sizes;
  std::set<size_t> pulse_sizes;
  for (const ClockToQRecord *result : kept) {
    largest_slew = std::max(largest_slew, result->index_1.back());
    largest_load[result->pin] = std::max(largest_load[result->pin], result->index_2.back());
    for (const auto &[name, table] : result->tables) {
      delay_sizes.insert({table.index1.size(), table.index2.size()});
      if (name.find("transition") == std::string::npos) continue;
      for (const auto &row : table.values)
        for (double value : row)
          largest_transition[result->pin] = std::max(largest_transition[result->pin], value);
    }
  }
  for (const ConstraintGroup &group : groups)
    for (const ConstraintRecord *result : group.tables) {
      largest_slew = std::max({largest_slew, result->table.index1.back(), result->table.index2.back()});
      constraint_sizes.insert({result->table.index1.size(), result->table.index2.size()});
    }
  for (const PulseGroup &group : pulses) {
    largest_slew = std::max(largest_slew, group.result->index_1.back());
    pulse_sizes.insert(group.result->index_1.size());
  }

  LibertyStream out;

  // Generated-file notice
  out.line(0, "/* ----------------------------------------------------------------------------");
  out.line(0, "   " + written.library_name);
  out.line(0, "   Generated file: written by flow/write_liberty.tcl with the sneakpulse");
  out.line(0, "   Liberty writer. It must not be edited by hand.");
  out.line(0, "   Tables from ngspice runs on the " + input.results.pin_capacitance.front().netlist +
                  " netlist; conventions from the");
  out.line(0, "   kit Liberty header " + header.library_name + ".");
  for (const std::string &line : written.left_out) out.line(0, "   Left out: " + line);
  out.line(0, "   ---------------------------------------------------------------------------- */");

  // Library header
  out.open(0, "library (" + in_quotes(written.library_name) + ")");
  out.line(1, "technology (\"cmos\");");
  out.attribute(1, "delay_model", in_quotes("table_lookup"));
  out.blank();
  out.attribute(1, "time_unit", in_quotes(header.units.time));
  out.attribute(1, "voltage_unit", in_quotes(header.units.voltage));
  if (!header.units.current.empty()) out.attribute(1, "current_unit", in_quotes(header.units.current));
  if (!header.units.pulling_resistance.empty())
    out.attribute(1, "pulling_resistance_unit", in_quotes(header.units.pulling_resistance));
  if (!header.units.leakage_power.empty())
    out.attribute(1, "leakage_power_unit", in_quotes(header.units.leakage_power));
  out.line(1, "capacitive_load_unit (" + number_text(header.units.capacitive_load_scale) + ", " +
                  in_quotes(header.units.capacitive_load_unit) + ");");
  out.blank();

  const Thresholds &t = header.thresholds;
  out.attribute(1, "input_threshold_pct_rise", number_text(t.input_rise_pct));
  out.attribute(1, "input_threshold_pct_fall", number_text(t.input_fall_pct));
  out.attribute(1, "output_threshold_pct_rise", number_text(t.output_rise_pct));
  out.attribute(1, "output_threshold_pct_fall", number_text(t.output_fall_pct));
  out.attribute(1, "slew_lower_threshold_pct_rise", number_text(t.slew_lower_rise_pct));
  out.attribute(1, "slew_lower_threshold_pct_fall", number_text(t.slew_lower_fall_pct));
  out.attribute(1, "slew_upper_threshold_pct_rise", number_text(t.slew_upper_rise_pct));
  out.attribute(1, "slew_upper_threshold_pct_fall", number_text(t.slew_upper_fall_pct));
  out.attribute(1, "slew_derate_from_library", number_text(t.slew_derate));
  out.blank();

  out.attribute(1, "nom_process", number_text(header.nom_process));
  out.attribute(1, "nom_temperature", number_text(header.nom_temperature));
  out.attribute(1, "nom_voltage", number_text(header.nom_voltage));
  const OperatingConditions &conditions = header.operating_conditions;
  out.open(1, "operating_conditions (" + in_quotes(conditions.name) + ")");
  out.attribute(2, "process", number_text(conditions.process));
  out.attribute(2, "temperature", number_text(conditions.temperature));
  out.attribute(2, "voltage", number_text(conditions.voltage));
  if (!conditions.tree_type.empty()) out.attribute(2, "tree_type", in_quotes(conditions.tree_type));
  out.close(1);
  out.attribute(1, "default_operating_conditions", in_quotes(header.default_operating_conditions));
  out.blank();

  for (const auto &[name, voltage] : header.voltage_map)
    out.line(1, "voltage_map (" + in_quotes(name) + ", " + number_text(voltage) + ");");
  out.blank();

  // Templates, one for each table size written
  for (const auto &[rows, columns] : delay_sizes) {
    out.open(1, "lu_table_template (" + in_quotes(template_name("delay", rows, columns)) + ")");
    out.attribute(2, "variable_1", "input_net_transition");
    out.attribute(2, "variable_2", "total_output_net_capacitance");
    out.close(1);
  }
  for (const auto &[rows, columns] : constraint_sizes) {
    out.open(1, "lu_table_template (" + in_quotes(template_name("constraint", rows, columns)) + ")");
    out.attribute(2, "variable_1", "related_pin_transition");
    out.attribute(2, "variable_2", "constrained_pin_transition");
    out.close(1);
  }
  for (size_t points : pulse_sizes) {
    out.open(1, "lu_table_template (" + in_quotes(pulse_template_name(points)) + ")");
    out.attribute(2, "variable_1", "related_pin_transition");
    out.close(1);
  }
  out.blank();

  // Cell
  out.open(1, "cell (" + in_quotes(cell.kit_cell) + ")");
  out.attribute(2, "area", number_text(input.area));

  static const std::map<std::string, std::string> pg_types = {
      {"power", "primary_power"}, {"ground", "primary_ground"}, {"nwell", "nwell"}, {"pwell", "pwell"}};
  for (const auto &[pin, type] : cell.supplies) {
    bool mapped = std::any_of(header.voltage_map.begin(), header.voltage_map.end(),
                              [&](const auto &entry) { return entry.first == pin; });
    if (!mapped) throw Error(header.file + ": voltage_map has no " + pin + " for pg_pin " + pin);
    out.open(2, "pg_pin (" + in_quotes(pin) + ")");
    out.attribute(3, "pg_type", pg_types.at(type));
    out.attribute(3, "voltage_name", in_quotes(pin));
    out.close(2);
  }

  out.open(2, cell.storage_group + " (" + in_quotes(cell.storage_variables.first) + ", " +
                  in_quotes(cell.storage_variables.second) + ")");
  for (const auto &[name, value] : cell.storage_attributes) out.attribute(3, name, in_quotes(value));
  out.close(2);

  std::string power_pin = supply_of(cell, "power");
  std::string ground_pin = supply_of(cell, "ground");
  const PinCapacitanceRecord &capacitance = input.results.pin_capacitance.front();

  for (const std::string &pin : cell.inputs) {
    const PinCapacitanceFigures &value = capacitance.pins.at(pin);
    out.open(2, "pin (" + in_quotes(pin) + ")");
    out.attribute(3, "direction", "input");
    if (pin == cell.clock) out.attribute(3, "clock", "true");
    out.attribute(3, "capacitance", number_text(value.capacitance));
    out.attribute(3, "rise_capacitance", number_text(value.rise));
    out.attribute(3, "fall_capacitance", number_text(value.fall));
    out.attribute(3, "max_transition", number_text(largest_slew));
    out.attribute(3, "related_power_pin", in_quotes(power_pin));
    out.attribute(3, "related_ground_pin", in_quotes(ground_pin));
    for (const ConstraintGroup &group : groups) {
      if (group.arc->pin != pin) continue;
      out.open(3, "timing ()");
      out.attribute(4, "related_pin", in_quotes(group.arc->related));
      out.attribute(4, "timing_type", group.arc->timing_type);
      for (const ConstraintRecord *result : group.tables)
        out.table(4, constraint_table_name(*result), "constraint", result->table);
      out.close(3);
    }
    for (const PulseGroup &group : pulses) {
      const PulseWidthRecord &result = *group.result;
      if (result.pin != pin) continue;
      out.open(3, "timing ()");
      out.attribute(4, "related_pin", in_quotes(result.related));
      out.attribute(4, "timing_type", result.timing_type);
      for (bool high : group.tables)
        out.row(4, high ? "rise_constraint" : "fall_constraint", result.index_1, high ? result.high : result.low);
      out.close(3);
    }
    out.close(2);
  }

  for (const std::string &pin : cell.outputs) {
    out.open(2, "pin (" + in_quotes(pin) + ")");
    out.attribute(3, "direction", "output");
    out.attribute(3, "function", in_quotes(cell.functions.at(pin)));
    if (largest_load.count(pin)) {
      out.attribute(3, "max_capacitance", number_text(largest_load.at(pin)));
      out.attribute(3, "max_transition", number_text(largest_transition.at(pin)));
    }
    out.attribute(3, "related_power_pin", in_quotes(power_pin));
    out.attribute(3, "related_ground_pin", in_quotes(ground_pin));
    for (const ClockToQRecord *result : kept) {
      if (result->pin != pin) continue;
      const CellArc &arc = arc_of(cell, *result);
      out.open(3, "timing ()");
      out.attribute(4, "related_pin", in_quotes(arc.related));
      out.attribute(4, "timing_type", arc.timing_type);
      out.attribute(4, "timing_sense", arc.timing_sense);
      for (const std::string &name : kClockToQTables) out.table(4, name, "delay", table_named(*result, name));
      out.close(3);
    }
    out.close(2);
  }

  out.close(1);
  out.close(0);
  written.text = out.text();
  return written;
}

LibertyText write_liberty(const LibertyCell &input, const std::string &path) {
  namespace fs = std::filesystem;
  std::error_code ignored;
  std::string partial = path + ".partial";
  try {
    LibertyText written = render_liberty(input);
    fs::path target(path);
    if (target.has_parent_path()) fs::create_directories(target.parent_path());
    {
      std::ofstream stream(partial);
      stream << written.text;
      if (!stream.flush()) throw Error(partial + ": cannot be written");
    }
    fs::rename(partial, target);
    return written;
  } catch (const CellLeftOut &) {
    fs::remove(path, ignored);
    throw;
  } catch (...) {
    fs::remove(partial, ignored);
    throw;
  }
}

}  // namespace sneakpulse
