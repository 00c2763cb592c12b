// ----------------------------------------------------------------------------
// cell_definition_test.cpp  cell files read as data
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <tcl.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/cell_definition.h"

using namespace sneakpulse;

namespace {

const std::string kRoot = SNEAKPULSE_ROOT;
const std::string kCases = "tests/cases/cell_files";

std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const std::exception &error) {
    return error.what();
  }
  return "no error";
}

std::string read_case(const std::string &name) {
  const std::string shown = kCases + "/" + name + ".tcl";
  return error_of([&] { read_cell_file(kRoot + "/" + shown, shown); });
}

// Every committed cell file, each relative to the project root
std::vector<std::string> committed_cell_files() {
  std::vector<std::string> files;
  for (const char *folder : {"cells", "tests/cases/fresh_clone", "tests/cases/liberty_writer/missed/cells"})
    for (const auto &entry : std::filesystem::directory_iterator(kRoot + "/" + folder))
      if (entry.path().extension() == ".tcl") files.push_back(std::string(folder) + "/" + entry.path().filename().string());
  std::sort(files.begin(), files.end());
  files.push_back("tests/cases/liberty_writer/dfxbp_1/dfxbp_1.tcl");
  return files;
}

// The cell as sourcing the file in Tcl gave it, which was the earlier reader
std::string sourced_cell(const std::string &path) {
  Tcl_Interp *interp = Tcl_CreateInterp();
  std::string cell = "sourcing failed";
  if (Tcl_EvalFile(interp, path.c_str()) == TCL_OK) {
    const char *value = Tcl_GetVar(interp, "cell", TCL_GLOBAL_ONLY);
    if (value) cell = value;
  }
  Tcl_DeleteInterp(interp);
  return cell;
}

std::vector<std::string> split(const std::string &text) {
  Tcl_Obj *object = Tcl_NewStringObj(text.c_str(), -1);
  Tcl_IncrRefCount(object);
  int count = 0;
  Tcl_Obj **elements = nullptr;
  std::vector<std::string> words;
  if (Tcl_ListObjGetElements(nullptr, object, &count, &elements) == TCL_OK)
    for (int i = 0; i < count; ++i) words.push_back(Tcl_GetString(elements[i]));
  else
    words.push_back("not a list: " + text);
  Tcl_DecrRefCount(object);
  return words;
}

}  // namespace

// ----------------------------------------------------------------------------
// Committed files
// ----------------------------------------------------------------------------
TEST(CellDefinition, CommittedFilesReadAsSourcedBefore) {
  std::vector<std::string> files = committed_cell_files();
  ASSERT_GE(files.size(), 6u);
  for (const std::string &file : files) {
    const std::string path = kRoot + "/" + file;
    std::vector<std::string> sourced = split(sourced_cell(path));
    CellFile read = read_cell_file(path, file);
    std::vector<std::string> words = split(read.dict);
    ASSERT_EQ(words.size(), sourced.size()) << file;
    for (size_t i = 0; i < words.size(); i += 2) {
      EXPECT_EQ(words[i], sourced[i]) << file;
      EXPECT_EQ(split(words[i + 1]), split(sourced[i + 1])) << file << " key " << words[i];
    }

    // The definition of the dict as sourced, field by field
    CellDefinition before = parse_cell_definition(sourced_cell(path), file);
    const CellDefinition &after = read.definition;
    EXPECT_EQ(after.source, file);
    EXPECT_EQ(after.name, before.name) << file;
    EXPECT_EQ(after.kit_cell, before.kit_cell) << file;
    EXPECT_EQ(after.ports, before.ports) << file;
    EXPECT_EQ(after.supplies, before.supplies) << file;
    EXPECT_EQ(after.inputs, before.inputs) << file;
    EXPECT_EQ(after.outputs, before.outputs) << file;
    EXPECT_EQ(after.clock, before.clock) << file;
    EXPECT_EQ(after.storage_group, before.storage_group) << file;
    EXPECT_EQ(after.storage_variables, before.storage_variables) << file;
    EXPECT_EQ(after.storage_attributes, before.storage_attributes) << file;
    EXPECT_EQ(after.functions, before.functions) << file;
    ASSERT_EQ(after.arcs.size(), before.arcs.size()) << file;
    for (size_t i = 0; i < after.arcs.size(); ++i) {
      EXPECT_EQ(after.arcs[i].kind, before.arcs[i].kind) << file << " arc " << i;
      EXPECT_EQ(after.arcs[i].related, before.arcs[i].related) << file << " arc " << i;
      EXPECT_EQ(after.arcs[i].pin, before.arcs[i].pin) << file << " arc " << i;
      EXPECT_EQ(after.arcs[i].data, before.arcs[i].data) << file << " arc " << i;
      EXPECT_EQ(after.arcs[i].timing_type, before.arcs[i].timing_type) << file << " arc " << i;
      EXPECT_EQ(after.arcs[i].timing_sense, before.arcs[i].timing_sense) << file << " arc " << i;
    }
  }
}

TEST(CellDefinition, LinesOfKeysAndArcs) {
  CellFile file = read_cell_file(kRoot + "/cells/dfxtp_4.tcl", "cells/dfxtp_4.tcl");
  EXPECT_EQ(file.lines.at("name"), 5);
  EXPECT_EQ(file.lines.at("clock"), 11);
  EXPECT_EQ(file.lines.at("arcs"), 14);
  EXPECT_EQ(file.lines.at("arcs 0"), 15);
  EXPECT_EQ(file.lines.at("arcs 3"), 18);
  EXPECT_EQ(file.lines.size(), kCellKeys.size() + 4);
}

// ----------------------------------------------------------------------------
// Faults, each named by the file and the line that holds it
// ----------------------------------------------------------------------------
TEST(CellDefinition, LineFaults) {
  EXPECT_EQ(read_case("arc_brace"),
            kCases + "/arc_brace.tcl:16: arcs line '{kind setup related CLK pin D timing_type setup_rising' "
                     "is not complete on its line: unmatched open brace in list");
  EXPECT_EQ(read_case("dfxtp_4"),
            kCases + "/dfxtp_4.tcl:12: value of key storage '{ff {IQ IQ_N clocked_on CLK next_state D}' "
                     "is not complete on its line: unmatched open brace in list");
  EXPECT_EQ(read_case("clock_bracket"),
            kCases + "/clock_bracket.tcl:11: value of key clock '[CLK' holds '['; a cell file is data, "
                     "with no Tcl substitution or quoting");
  EXPECT_EQ(read_case("stray_line"), kCases + "/stray_line.tcl:21: 'clock [CLK' follows the end of the definition");
  EXPECT_EQ(read_case("unknown_key"),
            kCases + "/unknown_key.tcl:12: unknown key 'drive'; the keys are name, kit_cell, ports, supplies, "
                     "inputs, outputs, clock, storage, functions, arcs");
}

TEST(CellDefinition, ArcFaults) {
  EXPECT_EQ(read_case("short_arc"),
            kCases + "/short_arc.tcl:16: key arcs 1 timing_type is missing from {kind setup related CLK pin D}");
  EXPECT_EQ(read_case("odd_arc"), kCases + "/odd_arc.tcl:16: key arcs 1: {kind setup related CLK pin D timing_type} "
                                           "has 7 words, not key and value pairs");
  EXPECT_EQ(read_case("arc_pin"), kCases + "/arc_pin.tcl:17: key arcs 2 pin: DE is not a port, in "
                                           "{kind hold related CLK pin DE timing_type hold_rising}");
}

TEST(CellDefinition, NotOfTheSetCellForm) {
  EXPECT_EQ(read_case("bad_command"),
            kCases + "/bad_command.tcl:4: 'set drive 4' is not a comment or 'set cell {', which begins the definition");
  EXPECT_EQ(read_case("no_cell"),
            kCases + "/no_cell.tcl:4: 'set cells {' is not a comment or 'set cell {', which begins the definition");
  EXPECT_EQ(read_case("not_dict"), kCases + "/not_dict.tcl:4: 'set cell {name not_dict kit_cell}' is not a comment "
                                            "or 'set cell {', which begins the definition");
  EXPECT_EQ(read_case("absent"), kCases + "/absent.tcl: cannot be read");
}

// Faults made from a copy of a committed file, one line changed
TEST(CellDefinition, EditedCopies) {
  const std::string folder = kRoot + "/build/test/cell_definition";
  std::filesystem::create_directories(folder);
  std::string text;
  {
    std::ifstream stream(kRoot + "/cells/dfxtp_1.tcl");
    std::ostringstream content;
    content << stream.rdbuf();
    text = content.str();
  }
  auto read_edit = [&](const std::string &from, const std::string &to) {
    std::string edited = text;
    size_t at = edited.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) edited.replace(at, from.size(), to);
    std::ofstream(folder + "/edited.tcl") << edited;
    return error_of([&] { read_cell_file(folder + "/edited.tcl", "edited.tcl"); });
  };

  EXPECT_EQ(read_edit("", ""), "no error");
  EXPECT_EQ(read_edit("    clock      CLK\n", ""), "edited.tcl: key clock is missing");
  EXPECT_EQ(read_edit("    clock      CLK\n    storage    {ff {IQ IQ_N} clocked_on CLK next_state D}\n", ""),
            "edited.tcl: keys clock, storage are missing");
  EXPECT_EQ(read_edit("    outputs    {Q}\n", "    outputs    {Q}\n    inputs     {CLK}\n"),
            "edited.tcl:11: key inputs again, first given on line 9");
  EXPECT_EQ(read_edit("clock      CLK", "clock"), "edited.tcl:11: key clock has no value");
  EXPECT_EQ(read_edit("clock      CLK", "clock      CLK D"),
            "edited.tcl:11: value of key clock 'CLK D' holds 2 words; a value is one word or one braced list");
  EXPECT_EQ(read_edit("clock      CLK", "clock      D"), "no error");
  EXPECT_EQ(read_edit("clock      CLK", "clock      Q"), "edited.tcl:11: key clock: Q is not an input");
  EXPECT_EQ(read_edit("ports      {CLK D VGND VNB VPB VPWR Q}", "ports      {CLK D VGND VNB VPB VPWR Q}}"),
            "edited.tcl:7: value of key ports '{CLK D VGND VNB VPB VPWR Q}}' is not complete on its line: "
            "list element in braces followed by \"}\" instead of space");
  EXPECT_EQ(read_edit("inputs     {CLK D}", "inputs     {CLK D E}"), "edited.tcl:9: key inputs: E is not a port");
  EXPECT_EQ(read_edit("outputs    {Q}", "outputs    {Q QN}"), "edited.tcl:10: key outputs: QN is not a port");
  EXPECT_EQ(read_edit("storage    {ff {IQ IQ_N}", "storage    {ff {IQ}"),
            "edited.tcl:12: key storage ff: needs two state variables");
  EXPECT_EQ(read_edit("functions  {Q IQ}", "functions  {}"), "edited.tcl:13: key functions Q: is missing");
  EXPECT_EQ(read_edit("ports      {CLK", "ports      {\n"), "edited.tcl:7: key ports opens a block; only arcs takes one");
  EXPECT_EQ(read_edit("    name ", "    # name\n    name "),
            "edited.tcl:5: comment inside the definition; comments go above 'set cell {'");
  EXPECT_EQ(read_edit("    }\n}\n", "    }\n"), "edited.tcl:19: 'set cell {' of line 4 is not closed");
  EXPECT_EQ(read_edit("    }\n}\n", ""), "edited.tcl:18: block arcs of line 14 is not closed");
  EXPECT_EQ(read_edit("set cell {", "set cell $x"),
            "edited.tcl:4: 'set cell $x' is not a comment or 'set cell {', which begins the definition");
  EXPECT_EQ(read_edit(text.substr(text.find("set cell {")), ""), "edited.tcl: holds no 'set cell {' line");

  // Every key an arc of its kind needs, and no other
  EXPECT_EQ(read_edit(" data D timing_type rising_edge", " timing_type rising_edge"),
            "edited.tcl:15: key arcs 0 data is missing from "
            "{kind clock_to_q related CLK pin Q timing_type rising_edge timing_sense non_unate}");
  EXPECT_EQ(read_edit("{kind hold related CLK", "{related CLK"),
            "edited.tcl:17: key arcs 2 kind is missing from {related CLK pin D timing_type hold_rising}");
  EXPECT_EQ(read_edit("pin D timing_type hold_rising}", "pin D timing_type hold_rising edge rise}"),
            "edited.tcl:17: key arcs 2: unknown key 'edge' in {kind hold related CLK pin D timing_type hold_rising "
            "edge rise}");
  EXPECT_EQ(read_edit("related CLK pin Q data D", "related CLK pin Q data DD"),
            "edited.tcl:15: key arcs 0 data: DD is not a port, in "
            "{kind clock_to_q related CLK pin Q data DD timing_type rising_edge timing_sense non_unate}");
  EXPECT_EQ(read_edit("{kind setup related CLK", "{kind setup related CK"),
            "edited.tcl:16: key arcs 1 related: CK is not a port, in {kind setup related CK pin D timing_type "
            "setup_rising}");
}

// The flows' dict gives the same definition as the file
TEST(CellDefinition, DictOfTheFileParsesAlike) {
  CellFile file = read_cell_file(kRoot + "/cells/dfxtp_1.tcl", "cells/dfxtp_1.tcl");
  CellDefinition again = parse_cell_definition(file.dict, "cells/dfxtp_1.tcl");
  EXPECT_EQ(again.ports, file.definition.ports);
  EXPECT_EQ(again.arcs.size(), 4u);
  EXPECT_EQ(error_of([&] { parse_cell_definition(file.dict + " file", "dict"); }),
            "dict: not a well-formed Tcl dict");
}
