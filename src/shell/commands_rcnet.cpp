// ----------------------------------------------------------------------------
// commands_rcnet.cpp  RC net commands
// ----------------------------------------------------------------------------
#include <cstdio>
#include <exception>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "common/error.h"
#include "rcnet/build.h"
#include "rcnet/checks.h"
#include "rcnet/spef.h"
#include "shell/commands.h"
#include "shell/options.h"

namespace sneakpulse {

namespace {

// ----------------------------------------------------------------------------
// State of one interpreter
// ----------------------------------------------------------------------------
struct NetState {
  std::optional<NetSet> set;
  bool checked = false;
  std::map<std::string, std::optional<Rejection>> verdicts;
};

void delete_state(ClientData data, Tcl_Interp *) { delete static_cast<NetState *>(data); }

NetState &state_of(ClientData data) { return *static_cast<NetState *>(data); }

const NetSet &loaded(const NetState &state, const std::string &command) {
  if (!state.set) throw Error(command + ": no nets read; run read_nets first");
  return *state.set;
}

// ----------------------------------------------------------------------------
// Options and values
// ----------------------------------------------------------------------------
std::string required(const std::map<std::string, Tcl_Obj *> &options, const std::string &command,
                     const std::string &name) {
  return Tcl_GetString(required_option(options, command, name));
}

std::vector<std::string> string_list(Tcl_Interp *interp, Tcl_Obj *list, const std::string &what) {
  int count = 0;
  Tcl_Obj **items = nullptr;
  if (Tcl_ListObjGetElements(interp, list, &count, &items) != TCL_OK) throw Error(what + " is not a list");
  std::vector<std::string> strings;
  for (int i = 0; i < count; ++i) strings.push_back(Tcl_GetString(items[i]));
  return strings;
}

std::string figure(const char *format, double value) {
  char text[48];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

void print(Tcl_Channel channel, const std::string &text) {
  if (!channel) return;
  Tcl_WriteChars(channel, text.c_str(), -1);
  Tcl_Flush(channel);
}

template <typename Body>
int guarded(Tcl_Interp *interp, Body body) {
  try {
    std::string result = body();
    Tcl_SetObjResult(interp, Tcl_NewStringObj(result.c_str(), -1));
    return TCL_OK;
  } catch (const std::exception &error) {
    Tcl_SetObjResult(interp, Tcl_NewStringObj(error.what(), -1));
    Tcl_SetErrorCode(interp, "SNEAKPULSE", "RCNET", nullptr);
    return TCL_ERROR;
  }
}

// ----------------------------------------------------------------------------
// read_nets
// ----------------------------------------------------------------------------
// Magic's netlist of an extraction, BLOCK.spice beside BLOCK.ext
std::string netlist_beside(const std::string &ext) {
  std::string netlist = std::filesystem::path(ext).replace_extension(".spice").string();
  if (!std::filesystem::is_regular_file(netlist))
    throw Error("read_nets: " + netlist + ", Magic's netlist of the run that wrote " + ext + ", is missing");
  return netlist;
}

int read_nets_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  return guarded(interp, [&]() {
    NetState &state = state_of(data);
    state.set.reset();
    state.checked = false;
    state.verdicts.clear();

    const std::string command = "read_nets";
    auto options = read_options(objc, objv, 1,
                                {"-pass1", "-flat", "-pass2", "-res", "-def", "-lef", "-nets", "-halo",
                                 "-ground", "-cells"});
    NetSources sources;
    sources.pass1 = required(options, command, "-pass1");
    sources.flat = required(options, command, "-flat");
    sources.pass2 = required(options, command, "-pass2");
    sources.res = required(options, command, "-res");
    sources.pass1_netlist = netlist_beside(sources.pass1);
    sources.flat_netlist = netlist_beside(sources.flat);
    sources.pass2_netlist = netlist_beside(sources.pass2);
    sources.def = required(options, command, "-def");
    required(options, command, "-lef");
    required(options, command, "-nets");
    sources.lefs = string_list(interp, options["-lef"], "-lef");
    sources.nets = string_list(interp, options["-nets"], "-nets");
    if (options.count("-halo")) {
      double halo = 0;
      if (Tcl_GetDoubleFromObj(nullptr, options["-halo"], &halo) != TCL_OK)
        throw Error(command + ": -halo '" + Tcl_GetString(options["-halo"]) + "' is not a number");
      sources.halo_um = halo;
    }
    if (options.count("-ground")) sources.ground = ground_source(Tcl_GetString(options["-ground"]));
    if (options.count("-cells")) sources.cells = Tcl_GetString(options["-cells"]);

    try {
      state.set = build_nets(sources);
    } catch (const Error &error) {
      throw Error(command + ": " + error.what());
    }
    return std::to_string(state.set->nets.size());
  });
}

// ----------------------------------------------------------------------------
// check_nets
// ----------------------------------------------------------------------------
// One line a net on standard output; the command fails naming the first
// rejected net
int check_nets_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const[]) {
  return guarded(interp, [&]() {
    NetState &state = state_of(data);
    if (objc != 1) throw Error("check_nets takes no arguments");
    const NetSet &set = loaded(state, "check_nets");

    state.verdicts.clear();
    if (set.sources.cells.empty())
      throw Error("check_nets: no folder of cells extracted on their own; read_nets -cells is needed "
                  "for the pin-part check");
    std::set<std::string> cell_names;
    for (const RcNet &net : set.nets) {
      if (!net.driver.port && !net.driver.cell.empty()) cell_names.insert(net.driver.cell);
      for (const RcPin &sink : net.sinks)
        if (!sink.port) cell_names.insert(sink.cell);
    }
    for (const auto &entry : set.pin_parts)
      for (const PinPart &part : entry.second) cell_names.insert(part.cell);
    std::map<std::string, ExtFile> cells;
    try {
      cells = read_cell_files(set.sources.cells, cell_names);
    } catch (const Error &error) {
      throw Error(std::string("check_nets: pin part: ") + error.what());
    }

    std::vector<std::string> rejected;
    for (const RcNet &net : set.nets) {
      std::optional<Rejection> rejection = check_net(net, set.references.at(net.name));
      if (!rejection) {
        auto parts = set.pin_parts.find(net.name);
        rejection = check_pin_parts(net, parts == set.pin_parts.end() ? std::vector<PinPart>{} : parts->second,
                                    cells);
      }
      state.verdicts[net.name] = rejection;
      if (rejection) {
        rejected.push_back(rejection->text());
        print(Tcl_GetStdChannel(TCL_STDOUT), "check_nets: REJECT " + rejection->text() + "\n");
      } else {
        print(Tcl_GetStdChannel(TCL_STDOUT), "check_nets: PASS " + net.name + "\n");
      }
    }
    state.checked = true;
    if (!rejected.empty())
      throw Error("check_nets: " + std::to_string(rejected.size()) + " of " + std::to_string(set.nets.size()) +
                  " nets rejected; first " + rejected.front());
    return std::to_string(set.nets.size());
  });
}

// ----------------------------------------------------------------------------
// write_spef FILE ?-comment LINES? ?-view full|timing|glitch?
// ----------------------------------------------------------------------------
int write_spef_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  return guarded(interp, [&]() {
    NetState &state = state_of(data);
    if (objc < 2 || objc % 2 != 0) throw Error("usage: write_spef FILE ?-comment LINES? ?-view VIEW?");
    const NetSet &set = loaded(state, "write_spef");
    if (!state.checked) throw Error("write_spef: the nets have not been checked; run check_nets first");
    for (const auto &verdict : state.verdicts)
      if (verdict.second) throw Error("write_spef: net " + verdict.first + " was rejected: " + verdict.second->text());

    std::vector<std::string> comments;
    auto options = read_options(objc, objv, 2, {"-comment", "-view"});
    if (options.count("-comment")) comments = string_list(interp, options["-comment"], "-comment");
    NetView view = NetView::timing;
    if (options.count("-view")) view = net_view(Tcl_GetString(options["-view"]));
    std::string path = Tcl_GetString(objv[1]);
    write_spef(set, path, comments, view);
    return path;
  });
}

// ----------------------------------------------------------------------------
// report_nets
// ----------------------------------------------------------------------------
int report_nets_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const[]) {
  return guarded(interp, [&]() {
    NetState &state = state_of(data);
    if (objc != 1) throw Error("report_nets takes no arguments");
    const NetSet &set = loaded(state, "report_nets");

    // Totals of the full net, its pin part and same-instance coupling, and of
    // the two views; the coupling by aggressor is the full net's
    std::string text =
        "net                  length_um  nodes    ground_fF     total_fF       pin_fF  same_inst_fF"
        "    timing_fF    glitch_fF     R_ohm  coupling_fF\n";
    for (const RcNet &net : set.nets) {
      std::string name = net.name;
      if (name.size() < 20) name.resize(20, ' ');
      std::string line = name + " " + figure("%9.2f", net.length_um()) + "  " +
                         figure("%5.0f", static_cast<double>(net.nodes.size())) + "  " +
                         figure("%11.6f", net.ground_af() * 1e-3) + "  " +
                         figure("%11.6f", net.total_af() * 1e-3) + "  " +
                         figure("%11.6f", net.pin_af() * 1e-3) + "  " +
                         figure("%12.6f", net.same_instance_af() * 1e-3) + "  " +
                         figure("%11.6f", net.view(NetView::timing).total_af() * 1e-3) + "  " +
                         figure("%11.6f", net.view(NetView::glitch).total_af() * 1e-3) + "  " +
                         figure("%8.2f", net.resistance_ohms()) + " ";
      for (const auto &entry : net.coupling_by_aggressor_af())
        line += " " + entry.first + " " + figure("%.4f", entry.second * 1e-3);
      text += line + "\n";
    }
    return text;
  });
}

}  // namespace

int register_rcnet_commands(Tcl_Interp *interp) {
  NetState *state = new NetState;
  Tcl_CallWhenDeleted(interp, delete_state, state);
  Tcl_CreateObjCommand(interp, "read_nets", read_nets_command, state, nullptr);
  Tcl_CreateObjCommand(interp, "check_nets", check_nets_command, state, nullptr);
  Tcl_CreateObjCommand(interp, "write_spef", write_spef_command, state, nullptr);
  Tcl_CreateObjCommand(interp, "report_nets", report_nets_command, state, nullptr);
  return TCL_OK;
}

}  // namespace sneakpulse
