// ----------------------------------------------------------------------------
// commands_char.cpp  characterisation commands
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/clock_to_q.h"
#include "char/constraint.h"
#include "char/deck.h"
#include "char/job.h"
#include "char/pin_capacitance.h"
#include "char/unseen.h"
#include "common/error.h"
#include "liberty/kit_header.h"
#include "liberty/liberty_table.h"
#include "shell/commands.h"

namespace sneakpulse {

namespace {

// ----------------------------------------------------------------------------
// Tcl values
// ----------------------------------------------------------------------------
Tcl_Obj *text_object(const std::string &text) {
  return Tcl_NewStringObj(text.c_str(), static_cast<int>(text.size()));
}

std::vector<std::string> read_list(Tcl_Obj *list, const std::string &what) {
  int count = 0;
  Tcl_Obj **items = nullptr;
  if (Tcl_ListObjGetElements(nullptr, list, &count, &items) != TCL_OK)
    throw Error(what + " is not a list");
  std::vector<std::string> words;
  for (int i = 0; i < count; ++i) words.push_back(Tcl_GetString(items[i]));
  return words;
}

Tcl_Obj *dict_value(Tcl_Obj *dict, const std::string &key, const std::string &what) {
  Tcl_Obj *value = nullptr;
  if (Tcl_DictObjGet(nullptr, dict, text_object(key), &value) != TCL_OK)
    throw Error(what + " is not a dict");
  if (!value) throw Error(what + " has no " + key);
  return value;
}

std::string dict_text(Tcl_Obj *dict, const std::string &key, const std::string &what) {
  return Tcl_GetString(dict_value(dict, key, what));
}

// -name value pairs; every name is required unless it has a default
std::map<std::string, std::string> read_options(
    int objc, Tcl_Obj *const objv[], const std::vector<std::string> &names,
    const std::map<std::string, std::string> &defaults = {}) {
  std::string command = Tcl_GetString(objv[0]);
  std::map<std::string, std::string> options = defaults;
  for (int i = 1; i < objc; i += 2) {
    std::string name = Tcl_GetString(objv[i]);
    bool known = false;
    for (const std::string &option : names) known = known || option == name;
    if (!known) throw Error(command + ": unknown option '" + name + "'");
    if (i + 1 >= objc) throw Error(command + ": " + name + " needs a value");
    options[name] = Tcl_GetString(objv[i + 1]);
  }
  for (const std::string &name : names)
    if (!options.count(name)) throw Error(command + ": " + name + " is missing");
  return options;
}

double option_number(const std::map<std::string, std::string> &options, const std::string &name) {
  const std::string &text = options.at(name);
  char *end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value))
    throw Error("run_char_job: " + name + " '" + text + "' is not a number");
  return value;
}

// ----------------------------------------------------------------------------
// Cell definition and kit
// ----------------------------------------------------------------------------
struct CellPins {
  std::string kit_cell;
  std::string clock;
  std::string data;
  std::string output;
  std::vector<std::string> inputs;
  std::string ports;            // testbench nodes in port order
};

CellPins read_cell(Tcl_Obj *cell, const std::string &file) {
  std::string what = "cell definition " + file;
  CellPins pins;
  pins.kit_cell = dict_text(cell, "kit_cell", what);
  pins.clock = dict_text(cell, "clock", what);
  pins.inputs = read_list(dict_value(cell, "inputs", what), what + " inputs");

  bool found = false;
  for (const std::string &arc : read_list(dict_value(cell, "arcs", what), what + " arcs")) {
    Tcl_Obj *arc_dict = text_object(arc);
    Tcl_IncrRefCount(arc_dict);
    std::string kind = dict_text(arc_dict, "kind", what + " arc");
    if (kind == "clock_to_q" && !found) {
      if (dict_text(arc_dict, "related", what + " arc") != pins.clock) {
        Tcl_DecrRefCount(arc_dict);
        throw Error(what + ": clock_to_q arc is not related to the clock " + pins.clock);
      }
      pins.output = dict_text(arc_dict, "pin", what + " arc");
      pins.data = dict_text(arc_dict, "data", what + " arc");
      found = true;
    }
    Tcl_DecrRefCount(arc_dict);
  }
  if (!found) throw Error(what + " has no clock_to_q arc");

  std::set<std::string> expected{pins.clock, pins.data};
  std::set<std::string> inputs(pins.inputs.begin(), pins.inputs.end());
  if (inputs != expected || pins.inputs.size() != 2)
    throw Error(what + ": inputs {" + Tcl_GetString(dict_value(cell, "inputs", what)) +
                "} are not exactly the clock and the data pin, which these decks drive");

  // Supplies by role; wells sit at their rails
  std::vector<std::string> supplies = read_list(dict_value(cell, "supplies", what), what + " supplies");
  std::map<std::string, std::string> node;
  for (size_t i = 0; i + 1 < supplies.size(); i += 2) {
    const std::string &role = supplies[i + 1];
    if (role == "power" || role == "nwell") node[supplies[i]] = "vpwr";
    else if (role == "ground" || role == "pwell") node[supplies[i]] = "vgnd";
    else throw Error(what + ": supply " + supplies[i] + " has unknown role '" + role + "'");
  }
  node[pins.clock] = "clk";
  node[pins.data] = "d";
  node[pins.output] = "q";
  for (const std::string &port : read_list(dict_value(cell, "ports", what), what + " ports")) {
    auto mapped = node.find(port);
    if (mapped == node.end()) throw Error(what + ": port " + port + " has no testbench node");
    pins.ports += (pins.ports.empty() ? "" : " ") + mapped->second;
  }
  return pins;
}

// The rising-edge clock-to-Q group of the kit cell, whose four tables must
// share one grid
const KitTimingGroup &clock_to_q_group(const std::vector<KitTimingGroup> &groups,
                                       const CellPins &pins, const std::string &kit_lib) {
  const KitTimingGroup *match = nullptr;
  for (const KitTimingGroup &group : groups)
    if (group.pin == pins.output && group.related_pin == pins.clock &&
        group.timing_type == "rising_edge")
      match = &group;
  if (!match)
    throw Error(kit_lib + ": cell " + pins.kit_cell + " has no rising_edge group from " +
                pins.clock + " to " + pins.output);
  for (const char *table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    if (!match->index_1.count(table) || !match->index_2.count(table))
      throw Error(kit_lib + ": cell " + pins.kit_cell + " " + pins.clock + " to " +
                  pins.output + " has no two-axis " + table + " table");
    if (match->index_1.at(table) != match->index_1.at("cell_rise") ||
        match->index_2.at(table) != match->index_2.at("cell_rise"))
      throw Error(kit_lib + ": cell " + pins.kit_cell + " " + table +
                  " is indexed unlike cell_rise");
  }
  return *match;
}

// The kit's group of a constraint; its rise_constraint index sets the grid
const KitTimingGroup &constraint_group(const std::vector<KitTimingGroup> &groups,
                                       const std::string &pin, const std::string &related,
                                       const std::string &timing_type, const std::string &kit_cell,
                                       const std::string &kit_lib) {
  const KitTimingGroup *match = nullptr;
  for (const KitTimingGroup &group : groups)
    if (group.pin == pin && group.related_pin == related && group.timing_type == timing_type)
      match = &group;
  if (!match)
    throw Error(kit_lib + ": cell " + kit_cell + " has no " + timing_type + " group on " + pin +
                " related to " + related);
  if (!match->index_1.count("rise_constraint"))
    throw Error(kit_lib + ": cell " + kit_cell + " " + timing_type + " on " + pin +
                " has no rise_constraint index");
  if (!(match->violation_delay_degrade_pct > 0))
    throw Error(kit_lib + ": cell " + kit_cell + " " + timing_type + " on " + pin +
                " has no positive violation_delay_degrade_pct");
  return *match;
}

// The kit's points with the arithmetic midpoint of each interval added
std::vector<double> with_midpoints(const std::vector<double> &index) {
  std::vector<double> grid;
  for (size_t i = 0; i < index.size(); ++i) {
    if (i) grid.push_back(0.5 * (index[i - 1] + index[i]));
    grid.push_back(index[i]);
  }
  return grid;
}

void check_kit(const KitHeader &header, double vdd, double temp) {
  if (header.units.time != "1ns")
    throw Error(header.file + ": time_unit is '" + header.units.time + "', results are in 1ns");
  if (header.units.capacitive_load_scale != 1.0 || header.units.capacitive_load_unit != "pf")
    throw Error(header.file + ": capacitive_load_unit is not (1, pf), results are in pF");
  if (std::fabs(header.nom_voltage - vdd) > 1e-9)
    throw Error(header.file + ": nom_voltage " + std::to_string(header.nom_voltage) +
                " differs from the corner's vdd " + std::to_string(vdd));
  if (std::fabs(header.nom_temperature - temp) > 1e-9)
    throw Error(header.file + ": nom_temperature " + std::to_string(header.nom_temperature) +
                " differs from the corner's temp " + std::to_string(temp));
}

bool is_constraint_job(const std::string &job) {
  return job == "setup_rise" || job == "setup_fall" || job == "hold_rise" || job == "hold_fall";
}

// Setup or hold arc of a job, on the kit's grid with its midpoints
ConstraintArc constraint_arc(const std::string &job, const CellPins &pins,
                             const std::vector<KitTimingGroup> &groups, const KitTimingGroup &group,
                             const std::string &kit_lib) {
  bool setup_job = job.compare(0, 5, "setup") == 0;
  ConstraintArc arc;
  arc.related = pins.clock;
  arc.pin = pins.data;
  arc.output = pins.output;
  arc.timing_type = setup_job ? "setup_rising" : "hold_rising";
  arc.test = setup_job ? ConstraintTest::setup : ConstraintTest::hold;
  arc.data_rises = job.size() > 4 && job.compare(job.size() - 4, 4, "rise") == 0;
  const KitTimingGroup &kit =
      constraint_group(groups, pins.data, pins.clock, arc.timing_type, pins.kit_cell, kit_lib);
  if (!kit.index_2.count("rise_constraint"))
    throw Error(kit_lib + ": cell " + pins.kit_cell + " " + arc.timing_type +
                " has no constrained_pin_transition index");
  arc.related_slews = with_midpoints(kit.index_1.at("rise_constraint"));
  arc.constrained_slews = with_midpoints(kit.index_2.at("rise_constraint"));
  arc.load = group.index_2.at("cell_rise").front();
  arc.degrade_pct = kit.violation_delay_degrade_pct;
  return arc;
}

// Pulse-width arc of the clock pin, on the kit's slews with their midpoints.
// The data edge takes the first constrained slew of the kit's setup table.
PulseArc pulse_arc(const CellPins &pins, const std::vector<KitTimingGroup> &groups,
                   const KitTimingGroup &group, const std::string &kit_lib) {
  const KitTimingGroup &kit =
      constraint_group(groups, pins.clock, pins.clock, "min_pulse_width", pins.kit_cell, kit_lib);
  const KitTimingGroup &setup_kit =
      constraint_group(groups, pins.data, pins.clock, "setup_rising", pins.kit_cell, kit_lib);
  if (!setup_kit.index_2.count("rise_constraint"))
    throw Error(kit_lib + ": cell " + pins.kit_cell + " setup_rising has no constrained_pin_transition index");
  PulseArc arc;
  arc.related = pins.clock;
  arc.output = pins.output;
  arc.slews = with_midpoints(kit.index_1.at("rise_constraint"));
  arc.data_slew = setup_kit.index_2.at("rise_constraint").front();
  arc.load = group.index_2.at("cell_rise").front();
  arc.degrade_pct = kit.violation_delay_degrade_pct;
  return arc;
}

// A transition as the result files write it
std::string point_number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

// {{related constrained} ...} in ns
std::vector<std::pair<double, double>> read_points(const std::string &text) {
  Tcl_Obj *list = text_object(text);
  Tcl_IncrRefCount(list);
  std::vector<std::pair<double, double>> points;
  try {
    std::vector<std::string> items = read_list(list, "-points");
    for (size_t k = 0; k < items.size(); ++k) {
      Tcl_Obj *item = text_object(items[k]);
      Tcl_IncrRefCount(item);
      std::vector<std::string> values = read_list(item, "-points entry " + std::to_string(k));
      Tcl_DecrRefCount(item);
      if (values.size() != 2)
        throw Error("run_char_job: -points entry " + std::to_string(k) + " '" + items[k] +
                    "' is not a related and a constrained transition");
      std::pair<double, double> point;
      for (int axis = 0; axis < 2; ++axis) {
        const std::string &value = values[axis];
        char *end = nullptr;
        double number = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(number) || !(number > 0))
          throw Error("run_char_job: -points entry " + std::to_string(k) + ": '" + value +
                      "' is not a positive number");
        (axis ? point.second : point.first) = number;
      }
      points.push_back(point);
    }
  } catch (...) {
    Tcl_DecrRefCount(list);
    throw;
  }
  Tcl_DecrRefCount(list);
  if (points.empty()) throw Error("run_char_job: -points holds no point");
  return points;
}

// {slew ...} in ns; 0 is the ideal clock
std::vector<double> read_slews(const std::string &text) {
  Tcl_Obj *list = text_object(text);
  Tcl_IncrRefCount(list);
  std::vector<double> slews;
  try {
    std::vector<std::string> items = read_list(list, "-points");
    for (size_t k = 0; k < items.size(); ++k) {
      char *end = nullptr;
      double number = std::strtod(items[k].c_str(), &end);
      if (items[k].empty() || *end != '\0' || !std::isfinite(number) || number < 0)
        throw Error("run_char_job: -points entry " + std::to_string(k) + " '" + items[k] +
                    "' is not a slew of zero or more");
      slews.push_back(number);
    }
  } catch (...) {
    Tcl_DecrRefCount(list);
    throw;
  }
  Tcl_DecrRefCount(list);
  if (slews.empty()) throw Error("run_char_job: -points holds no point");
  return slews;
}

// ----------------------------------------------------------------------------
// run_char_job -job clock_to_q|pin_capacitance|setup_rise|setup_fall|hold_rise|
//   hold_fall|min_pulse_width|unseen_setup_rise|..|unseen_hold_fall|
//   unseen_min_pulse_width_rise|unseen_min_pulse_width_fall -name NAME
//   -run_dir DIR -deck TEMPLATE -kit_lib FILE -spinit FILE -models FILE
//   -section S -netlist FILE -cell DICT -cell_file FILE -vdd V -temp T
//   ?-step_check_only 0|1? ?-liberty FILE? ?-points {{related constrained} ..}?
//   (a pulse-width job's -points is {slew ..}, with 0 for the ideal clock)
// ----------------------------------------------------------------------------
int run_char_job_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  try {
    std::map<std::string, std::string> options = read_options(
        objc, objv,
        {"-job", "-name", "-run_dir", "-deck", "-kit_lib", "-spinit", "-models", "-section",
         "-netlist", "-cell", "-cell_file", "-vdd", "-temp", "-step_check_only", "-liberty",
         "-points"},
        {{"-step_check_only", "0"}, {"-liberty", ""}, {"-points", ""}});
    const std::string &only = options["-step_check_only"];
    if (only != "0" && only != "1")
      throw Error("run_char_job: -step_check_only '" + only + "' is not 0 or 1");
    bool step_check_only = only == "1";
    Tcl_Obj *cell = text_object(options["-cell"]);
    Tcl_IncrRefCount(cell);
    CellPins pins;
    try {
      pins = read_cell(cell, options["-cell_file"]);
    } catch (...) {
      Tcl_DecrRefCount(cell);
      throw;
    }
    Tcl_DecrRefCount(cell);

    JobSetup setup;
    setup.job = options["-name"];
    setup.run_dir = options["-run_dir"];
    setup.deck_template = options["-deck"];
    setup.vdd = option_number(options, "-vdd");
    double temp = option_number(options, "-temp");
    setup.settings = read_spinit(options["-spinit"]);

    KitHeader header = read_kit_header(options["-kit_lib"]);
    check_kit(header, setup.vdd, temp);
    setup.thresholds = header.thresholds;
    std::vector<KitTimingGroup> groups = read_kit_timing_groups(options["-kit_lib"], pins.kit_cell);
    const KitTimingGroup &group = clock_to_q_group(groups, pins, options["-kit_lib"]);

    setup.placeholders = {{"MODELS", options["-models"]},   {"SECTION", options["-section"]},
                          {"NETLIST", options["-netlist"]}, {"CELL", pins.kit_cell},
                          {"PORTS", pins.ports},            {"VDD", options["-vdd"]},
                          {"TEMP", options["-temp"]}};

    std::string body;
    const std::string &job = options["-job"];
    if (job == "clock_to_q") {
      ClockToQArc arc{pins.clock, pins.output, group.index_1.at("cell_rise"),
                      group.index_2.at("cell_rise")};
      ClockToQResult result = run_clock_to_q(setup, arc, step_check_only);
      body = step_check_only ? step_check_only_dict(result) : clock_to_q_dict(arc, result);
    } else if (job == "pin_capacitance") {
      double slew = group.index_1.at("cell_rise").front();
      body = pin_capacitance_dict(run_pin_capacitance(setup, pins.clock, pins.data, slew));
    } else if (is_constraint_job(job)) {
      ConstraintArc arc = constraint_arc(job, pins, groups, group, options["-kit_lib"]);
      body = constraint_dict(arc, run_constraint(setup, arc));
    } else if (job.compare(0, 7, "unseen_") == 0 && is_constraint_job(job.substr(7))) {
      ConstraintArc arc = constraint_arc(job.substr(7), pins, groups, group, options["-kit_lib"]);
      const std::string &liberty = options["-liberty"];
      if (liberty.empty()) throw Error("run_char_job: job " + job + " needs -liberty");
      Table2D table = read_liberty_table(liberty, pins.kit_cell, arc.pin, arc.related, arc.timing_type,
                                         std::string(arc.data_rises ? "rise" : "fall") + "_constraint");
      bool grid = options["-points"].empty();
      std::vector<std::pair<double, double>> points =
          grid ? unseen_points(table.index1, table.index2) : read_points(options["-points"]);
      body = unseen_dict(arc, liberty, run_unseen(setup, arc, table, points, grid), grid);
    } else if (job == "min_pulse_width") {
      PulseArc arc = pulse_arc(pins, groups, group, options["-kit_lib"]);
      body = pulse_dict(arc, run_min_pulse_width(setup, arc));
    } else if (job == "unseen_min_pulse_width_rise" || job == "unseen_min_pulse_width_fall") {
      PulseArc arc = pulse_arc(pins, groups, group, options["-kit_lib"]);
      bool high = job == "unseen_min_pulse_width_rise";
      const std::string &liberty = options["-liberty"];
      if (liberty.empty()) throw Error("run_char_job: job " + job + " needs -liberty");
      Table2D table = read_liberty_table(liberty, pins.kit_cell, arc.related, arc.related, "min_pulse_width",
                                         high ? "rise_constraint" : "fall_constraint");
      bool grid = options["-points"].empty();
      std::vector<double> slews = grid ? pulse_unseen_slews(table.index1) : read_slews(options["-points"]);
      body = unseen_pulse_dict(arc, high, liberty, run_unseen_pulse(setup, arc, high, table, slews, grid), grid);
    } else {
      throw Error("run_char_job: unknown job '" + job + "'");
    }
    Tcl_SetObjResult(interp, text_object(body));
    return TCL_OK;
  } catch (const std::exception &error) {
    Tcl_SetObjResult(interp, text_object(error.what()));
    return TCL_ERROR;
  }
}

// user_spiceinit_files: the start-up files that ngspice would read
int user_spiceinit_files_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  if (objc != 1) {
    Tcl_WrongNumArgs(interp, 1, objv, "");
    return TCL_ERROR;
  }
  Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
  for (const std::string &file : user_spiceinit_files())
    Tcl_ListObjAppendElement(interp, list, text_object(file));
  Tcl_SetObjResult(interp, list);
  return TCL_OK;
}

// Numbers of an index list given to a command; name leads each message
std::vector<double> index_numbers(Tcl_Obj *list, const std::string &name) {
  std::vector<double> index;
  for (const std::string &word : read_list(list, name)) {
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0') throw Error(name + ": '" + word + "' is not a number");
    index.push_back(value);
  }
  return index;
}

// unseen_points INDEX_1 INDEX_2: the unseen points of a constraint grid,
// {related constrained} in ns, written as the result files write them
int unseen_points_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  if (objc != 3) {
    Tcl_WrongNumArgs(interp, 1, objv, "INDEX_1 INDEX_2");
    return TCL_ERROR;
  }
  try {
    std::vector<double> index[2];
    for (int axis = 0; axis < 2; ++axis)
      index[axis] = index_numbers(objv[axis + 1], "unseen_points: index_" + std::to_string(axis + 1));
    Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
    for (const auto &[related, constrained] : unseen_points(index[0], index[1])) {
      Tcl_Obj *pair[2] = {text_object(point_number(related)), text_object(point_number(constrained))};
      Tcl_ListObjAppendElement(interp, list, Tcl_NewListObj(2, pair));
    }
    Tcl_SetObjResult(interp, list);
    return TCL_OK;
  } catch (const std::exception &error) {
    Tcl_SetObjResult(interp, text_object(error.what()));
    return TCL_ERROR;
  }
}

// pulse_unseen_points INDEX_1: the unseen slews of a pulse-width table in ns,
// 0 for the ideal clock, written as the result files write them
int pulse_unseen_points_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  if (objc != 2) {
    Tcl_WrongNumArgs(interp, 1, objv, "INDEX_1");
    return TCL_ERROR;
  }
  try {
    std::vector<double> index = index_numbers(objv[1], "pulse_unseen_points: index_1");
    Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
    for (double slew : pulse_unseen_slews(index))
      Tcl_ListObjAppendElement(interp, list, text_object(point_number(slew)));
    Tcl_SetObjResult(interp, list);
    return TCL_OK;
  } catch (const std::exception &error) {
    Tcl_SetObjResult(interp, text_object(error.what()));
    return TCL_ERROR;
  }
}

}  // namespace

int register_char_commands(Tcl_Interp *interp) {
  Tcl_CreateObjCommand(interp, "pulse_unseen_points", pulse_unseen_points_command, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "run_char_job", run_char_job_command, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "unseen_points", unseen_points_command, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "user_spiceinit_files", user_spiceinit_files_command, nullptr,
                       nullptr);
  return TCL_OK;
}

}  // namespace sneakpulse
