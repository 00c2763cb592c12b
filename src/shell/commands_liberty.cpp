// ----------------------------------------------------------------------------
// commands_liberty.cpp  Liberty commands
// ----------------------------------------------------------------------------
#include <algorithm>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/cell_definition.h"
#include "liberty/kit_header.h"
#include "liberty/writer.h"
#include "shell/commands.h"

namespace sneakpulse {

namespace {

const char *kWriteLibertyUsage =
    "write_liberty -kit_lib FILE -cell CELLDICT -results {RESULTDICT ...} "
    "-conditions CONDITIONS -out FILE ?-lef FILE? ?-left_out VARIABLE?";

// The kit Liberty is read whole for its header, so each file is read once a run
const KitHeader &kit_header(const std::string &path) {
  static std::map<std::string, KitHeader> headers;
  auto found = headers.find(path);
  if (found == headers.end()) found = headers.emplace(path, read_kit_header(path)).first;
  return found->second;
}

// The kit LEF sits beside the kit Liberty folder: <kit>/lib/X.lib, <kit>/lef/<kit>.lef
std::string kit_lef(const std::string &kit_lib) {
  std::filesystem::path kit = std::filesystem::path(kit_lib).parent_path().parent_path();
  return (kit / "lef" / (kit.filename().string() + ".lef")).string();
}

// {key line} pairs of the arcs and tables left out, set in the caller's scope
bool set_left_out(Tcl_Interp *interp, Tcl_Obj *variable, const std::vector<std::string> &keys,
                  const std::vector<std::string> &lines) {
  if (!variable) return true;
  Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
  for (size_t i = 0; i < keys.size(); ++i) {
    Tcl_Obj *pair[2] = {Tcl_NewStringObj(keys[i].c_str(), -1), Tcl_NewStringObj(lines[i].c_str(), -1)};
    Tcl_ListObjAppendElement(nullptr, list, Tcl_NewListObj(2, pair));
  }
  return Tcl_ObjSetVar2(interp, variable, nullptr, list, TCL_LEAVE_ERR_MSG) != nullptr;
}

void print_stderr(const std::string &text) {
  Tcl_Channel channel = Tcl_GetStdChannel(TCL_STDERR);
  if (!channel) return;
  Tcl_WriteChars(channel, text.c_str(), -1);
  Tcl_Flush(channel);
}

int write_liberty_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  std::map<std::string, Tcl_Obj *> options;
  std::string usage_error;
  static const std::vector<std::string> known = {"-kit_lib", "-cell", "-results", "-conditions",
                                                 "-out", "-lef", "-left_out"};
  for (int i = 1; i < objc; i += 2) {
    std::string option = Tcl_GetString(objv[i]);
    if (std::find(known.begin(), known.end(), option) == known.end() || i + 1 >= objc) {
      if (usage_error.empty()) usage_error = "bad option '" + option + "'";
      continue;
    }
    options[option] = objv[i + 1];
  }
  for (const char *option : {"-kit_lib", "-cell", "-results", "-conditions", "-out"})
    if (usage_error.empty() && !options.count(option)) usage_error = std::string(option) + " is missing";

  // A usage error leaves an older file at -out as it was
  if (!usage_error.empty()) {
    std::string message = "write_liberty: " + usage_error + "; usage: " + kWriteLibertyUsage;
    Tcl_SetObjResult(interp, Tcl_NewStringObj(message.c_str(), -1));
    Tcl_SetErrorCode(interp, "SNEAKPULSE", "WRITE_LIBERTY", nullptr);
    return TCL_ERROR;
  }

  std::string cell_name = "?";
  std::string out = Tcl_GetString(options["-out"]);
  Tcl_Obj *left_out_variable = options.count("-left_out") ? options["-left_out"] : nullptr;
  try {
    LibertyCell input;
    std::string kit_lib = Tcl_GetString(options["-kit_lib"]);
    input.header = kit_header(kit_lib);
    input.conditions = Tcl_GetString(options["-conditions"]);
    input.cell = parse_cell_definition(Tcl_GetString(options["-cell"]), "cell definition");
    cell_name = input.cell.name;

    // Each result is named by its file key where the flow set one
    int count = 0;
    Tcl_Obj **elements = nullptr;
    if (Tcl_ListObjGetElements(interp, options["-results"], &count, &elements) != TCL_OK)
      throw Error("-results is not a list of result dicts");
    std::vector<ResultText> results;
    for (int i = 0; i < count; ++i)
      results.push_back({"result " + std::to_string(i) + " of " + cell_name, Tcl_GetString(elements[i])});
    input.results = parse_results(results);

    std::string lef = options.count("-lef") ? Tcl_GetString(options["-lef"]) : kit_lef(kit_lib);
    input.area = read_lef_area(lef, input.cell.kit_cell);

    LibertyText written = write_liberty(input, out);
    for (const std::string &line : written.left_out) print_stderr("write_liberty: " + line + "\n");
    if (!set_left_out(interp, left_out_variable, written.left_out_keys, written.left_out)) return TCL_ERROR;
    Tcl_SetObjResult(interp, Tcl_NewStringObj(written.library_name.c_str(), -1));
    return TCL_OK;
  } catch (const CellLeftOut &left_out) {
    if (!set_left_out(interp, left_out_variable, left_out.keys(), left_out.lines())) return TCL_ERROR;
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("write_liberty: %s", left_out.what()));
    // The code carries the cell and its row for signoff/pending
    Tcl_SetErrorCode(interp, "SNEAKPULSE", "LEFT_OUT", left_out.cell().c_str(), left_out.row().c_str(),
                     nullptr);
    return TCL_ERROR;
  } catch (const std::exception &error) {
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("write_liberty: %s: %s", cell_name.c_str(), error.what()));
    Tcl_SetErrorCode(interp, "SNEAKPULSE", "WRITE_LIBERTY", nullptr);
    return TCL_ERROR;
  }
}

// ----------------------------------------------------------------------------
// read_cell_definition FILE ?SHOWN?: the dict of a cell file, checked whole.
// SHOWN names the file in messages, FILE where it is not given.
// ----------------------------------------------------------------------------
int read_cell_definition_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
  if (objc != 2 && objc != 3) {
    Tcl_WrongNumArgs(interp, 1, objv, "FILE ?SHOWN?");
    return TCL_ERROR;
  }
  std::string path = Tcl_GetString(objv[1]);
  std::string shown = objc == 3 ? Tcl_GetString(objv[2]) : path;
  try {
    CellFile file = read_cell_file(path, shown);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(file.dict.c_str(), -1));
    return TCL_OK;
  } catch (const std::exception &error) {
    Tcl_SetObjResult(interp, Tcl_NewStringObj(error.what(), -1));
    Tcl_SetErrorCode(interp, "SNEAKPULSE", "CELL_FILE", nullptr);
    return TCL_ERROR;
  }
}

}  // namespace

int register_liberty_commands(Tcl_Interp *interp) {
  Tcl_CreateObjCommand(interp, "write_liberty", write_liberty_command, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "read_cell_definition", read_cell_definition_command, nullptr, nullptr);
  return TCL_OK;
}

}  // namespace sneakpulse
