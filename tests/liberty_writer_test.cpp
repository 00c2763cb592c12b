// ----------------------------------------------------------------------------
// liberty_writer_test.cpp  Liberty writer against hand-made results
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <fstream>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "char/step_check.h"
#include "kit_paths.h"
#include "liberty/kit_header.h"
#include "liberty/liberty_parser.h"
#include "liberty/liberty_table.h"
#include "liberty/lookup.h"
#include "liberty/writer.h"

using namespace sneakpulse;

namespace {

const std::string kRoot = SNEAKPULSE_ROOT;
const std::string kCases = kRoot + "/tests/cases/liberty_writer";
const std::string kOut = kRoot + "/build/test/liberty_writer";

std::string tt_results(const std::string &cell, const std::string &file) {
  return kCases + "/results/extracted/tt/" + cell + "/" + file;
}

std::string kit_lef() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"; }

const KitHeader &tt_header() {
  static const KitHeader header = read_kit_header(hd_tt_lib());
  return header;
}

// A header unlike the kit's in every threshold, so that no value can be a
// constant of the writer
KitHeader ff_header() {
  KitHeader header;
  header.file = "hand-made ff header";
  header.library_name = "case_ff_100C_1v95";
  header.thresholds = {45, 55, 40, 60, 10, 15, 90, 85, 0.75};
  header.units = {"1ns", "1V", "1uA", "1kohm", "1pW", 1.0, "pf"};
  header.operating_conditions = {"ff_100C_1v95", 1.1, 1.95, 100, "balanced_tree"};
  header.default_operating_conditions = "ff_100C_1v95";
  header.voltage_map = {{"VPWR", 1.95}, {"VGND", 0}, {"VPB", 1.95}, {"VNB", 0}};
  header.nom_process = 1.1;
  header.nom_voltage = 1.95;
  header.nom_temperature = 100;
  return header;
}

std::string text_of(const std::string &path) {
  std::ifstream stream(path);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

std::string replaced(std::string text, const std::string &from, const std::string &to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// A result text with its first `from` replaced, and the message it must give
ResultText edit(ResultText text, const std::string &from, const std::string &to) {
  text.text = replaced(text.text, from, to);
  return text;
}

struct Case {
  ResultText text;
  std::string message;
};

const std::vector<std::string> kResultFiles = {"clock_to_q.tcl", "pin_capacitance.tcl", "setup_rise.tcl",
                                               "setup_fall.tcl",  "hold_rise.tcl",       "hold_fall.tcl",
                                               "min_pulse_width.tcl"};

std::vector<ResultText> result_texts(const std::string &folder) {
  std::vector<ResultText> texts;
  for (const std::string &file : kResultFiles) texts.push_back(read_result_text(folder + "/" + file));
  return texts;
}

std::vector<ResultText> tt_texts(const std::string &cell) {
  return result_texts(kCases + "/results/extracted/tt/" + cell);
}

// Index of a result file in kResultFiles
size_t text_of_kind(const std::string &file) {
  return std::find(kResultFiles.begin(), kResultFiles.end(), file) - kResultFiles.begin();
}

LibertyCell dfxtp_4_input() {
  LibertyCell input;
  input.header = tt_header();
  input.conditions = "tt_025C_1v80";
  input.cell = read_cell_definition(kRoot + "/cells/dfxtp_4.tcl");
  input.results = parse_results(tt_texts("dfxtp_4"));
  input.area = read_lef_area(kit_lef(), input.cell.kit_cell);
  return input;
}

ConstraintRecord &constraint_of(LibertyCell &input, const std::string &kind) {
  for (ConstraintRecord &record : input.results.constraints)
    if (record.kind == kind) return record;
  throw Error("no " + kind + " result");
}

std::vector<ResultText> dfxbp_texts() {
  return {read_result_text(kCases + "/dfxbp_1/clock_to_q_Q.tcl"),
          read_result_text(kCases + "/dfxbp_1/clock_to_q_Q_N.tcl"),
          read_result_text(kCases + "/dfxbp_1/pin_capacitance.tcl")};
}

// dfxbp_1 with the miss of Q_N taken away, so that the cell is written
std::vector<ResultText> dfxbp_kept_texts() {
  std::vector<ResultText> texts = dfxbp_texts();
  texts[1].text = replaced(texts[1].text, "misses {fall_transition}", "misses {}");
  return texts;
}

LibertyCell dfxbp_input(const std::vector<ResultText> &texts) {
  LibertyCell input;
  input.header = ff_header();
  input.conditions = "ff_100C_1v95";
  input.cell = read_cell_definition(kCases + "/dfxbp_1/dfxbp_1.tcl");
  input.results = parse_results(texts);
  input.area = read_lef_area(kit_lef(), input.cell.kit_cell);
  return input;
}

const LibertyGroup &pin_group(const LibertyFile &file, const std::string &cell, const std::string &pin) {
  const LibertyGroup *group = liberty_cell(file, cell).group("pin", pin);
  if (!group) throw Error(file.path + ": no pin " + pin);
  return *group;
}

double number_of(const LibertyFile &file, const LibertyGroup &group, const std::string &key) {
  const LibertyAttribute *attribute = group.attribute(key);
  if (!attribute) throw Error(file.path + ": no " + key + " in " + group.type + " " + group.name());
  return liberty_number(file, *attribute);
}

std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const std::exception &error) {
    return error.what();
  }
  return "no error";
}

int run(const std::string &command, std::string &output) {
  FILE *pipe = popen(("cd " + kRoot + " && " + command + " 2>&1").c_str(), "r");
  if (!pipe) return -1;
  char buffer[512];
  output.clear();
  while (fgets(buffer, sizeof buffer, pipe)) output += buffer;
  return pclose(pipe);
}

}  // namespace

// ----------------------------------------------------------------------------
// A written library read back
// ----------------------------------------------------------------------------
TEST(LibertyWriter, WritesDfxtp4ReadBackByParser) {
  const std::string path = kOut + "/dfxtp_4.lib";
  LibertyText written = write_liberty(dfxtp_4_input(), path);
  EXPECT_EQ(written.library_name, "sneakpulse_dfxtp_4_tt_025C_1v80");
  EXPECT_TRUE(written.left_out.empty());

  std::string text = text_of(path);
  EXPECT_EQ(text.rfind("/*", 0), 0u);
  EXPECT_NE(text.find("Generated file"), std::string::npos);
  EXPECT_NE(text.find("flow/write_liberty.tcl"), std::string::npos);
  EXPECT_NE(text.find("must not be edited by hand"), std::string::npos);

  LibertyFile file = read_liberty(path, LibertyReadOptions{});
  const LibertyGroup &library = file.library;
  EXPECT_EQ(library.name(), "sneakpulse_dfxtp_4_tt_025C_1v80");

  // Header thresholds, exactly the kit header's
  const Thresholds &t = tt_header().thresholds;
  EXPECT_EQ(number_of(file, library, "input_threshold_pct_rise"), t.input_rise_pct);
  EXPECT_EQ(number_of(file, library, "input_threshold_pct_fall"), t.input_fall_pct);
  EXPECT_EQ(number_of(file, library, "output_threshold_pct_rise"), t.output_rise_pct);
  EXPECT_EQ(number_of(file, library, "output_threshold_pct_fall"), t.output_fall_pct);
  EXPECT_EQ(number_of(file, library, "slew_lower_threshold_pct_rise"), t.slew_lower_rise_pct);
  EXPECT_EQ(number_of(file, library, "slew_lower_threshold_pct_fall"), t.slew_lower_fall_pct);
  EXPECT_EQ(number_of(file, library, "slew_upper_threshold_pct_rise"), t.slew_upper_rise_pct);
  EXPECT_EQ(number_of(file, library, "slew_upper_threshold_pct_fall"), t.slew_upper_fall_pct);
  EXPECT_EQ(number_of(file, library, "slew_derate_from_library"), t.slew_derate);
  EXPECT_EQ(number_of(file, library, "nom_voltage"), tt_header().nom_voltage);
  EXPECT_EQ(library.attribute("default_operating_conditions")->values.at(0), "tt_025C_1v80");
  EXPECT_NE(library.group("operating_conditions", "tt_025C_1v80"), nullptr);
  EXPECT_NE(library.group("lu_table_template", "sneakpulse_delay_3x4"), nullptr);

  // Cell: area from LEF SIZE 8.74 BY 2.72
  const LibertyGroup &cell = liberty_cell(file, "sky130_fd_sc_hd__dfxtp_4");
  EXPECT_NEAR(number_of(file, cell, "area"), 23.7728, 1e-9);
  const LibertyGroup *ff = cell.group("ff", "IQ");
  ASSERT_NE(ff, nullptr);
  EXPECT_EQ(ff->names.at(1), "IQ_N");
  EXPECT_EQ(ff->attribute("clocked_on")->values.at(0), "CLK");
  EXPECT_EQ(ff->attribute("next_state")->values.at(0), "D");
  for (const char *supply : {"VPWR", "VGND", "VPB", "VNB"})
    EXPECT_NE(cell.group("pg_pin", supply), nullptr) << supply;
  EXPECT_EQ(cell.group("pg_pin", "VPB")->attribute("pg_type")->values.at(0), "nwell");

  // Pins
  const LibertyGroup &clk = pin_group(file, "sky130_fd_sc_hd__dfxtp_4", "CLK");
  EXPECT_EQ(clk.attribute("clock")->values.at(0), "true");
  EXPECT_EQ(number_of(file, clk, "rise_capacitance"), 0.0019321);
  EXPECT_EQ(number_of(file, clk, "fall_capacitance"), 0.0017688);
  EXPECT_EQ(number_of(file, clk, "capacitance"), 0.0018504);
  EXPECT_EQ(number_of(file, clk, "max_transition"), 1.5);  // constraint tables reach 1.5 ns
  const LibertyGroup &q = pin_group(file, "sky130_fd_sc_hd__dfxtp_4", "Q");
  EXPECT_EQ(q.attribute("function")->values.at(0), "IQ");
  EXPECT_EQ(number_of(file, q, "max_capacitance"), 0.2);
  EXPECT_EQ(number_of(file, q, "max_transition"), 0.9138);  // from rise_transition

  // Tables: every value, rows along slew
  Table2D cell_rise = read_liberty_table(path, "sky130_fd_sc_hd__dfxtp_4", "Q", "CLK", "rising_edge", "cell_rise");
  ASSERT_EQ(cell_rise.values.size(), 3u);
  ASSERT_EQ(cell_rise.values[0].size(), 4u);
  EXPECT_EQ(cell_rise.values[2][3], 0.8422);
  EXPECT_EQ(cell_rise.values[0][1], 0.3054);
  EXPECT_EQ(cell_rise.index2[3], 0.2);
  const LibertyCell input = dfxtp_4_input();
  for (const auto &[name, table] : input.results.clock_to_q.at(0).tables) {
    Table2D read = read_liberty_table(path, "sky130_fd_sc_hd__dfxtp_4", "Q", "CLK", "rising_edge", name);
    EXPECT_EQ(read.index1, table.index1) << name;
    EXPECT_EQ(read.index2, table.index2) << name;
    EXPECT_EQ(read.values, table.values) << name;
  }
}

TEST(LibertyWriter, HeaderFollowsAHandMadeHeader) {
  LibertyText written = render_liberty(dfxbp_input(dfxbp_kept_texts()));
  LibertyFile file = parse_liberty(written.text, "dfxbp_1 text", LibertyReadOptions{});
  const LibertyGroup &library = file.library;
  EXPECT_EQ(library.name(), "sneakpulse_dfxbp_1_ff_100C_1v95");
  EXPECT_EQ(number_of(file, library, "input_threshold_pct_rise"), 45);
  EXPECT_EQ(number_of(file, library, "input_threshold_pct_fall"), 55);
  EXPECT_EQ(number_of(file, library, "output_threshold_pct_rise"), 40);
  EXPECT_EQ(number_of(file, library, "output_threshold_pct_fall"), 60);
  EXPECT_EQ(number_of(file, library, "slew_lower_threshold_pct_rise"), 10);
  EXPECT_EQ(number_of(file, library, "slew_lower_threshold_pct_fall"), 15);
  EXPECT_EQ(number_of(file, library, "slew_upper_threshold_pct_rise"), 90);
  EXPECT_EQ(number_of(file, library, "slew_upper_threshold_pct_fall"), 85);
  EXPECT_EQ(number_of(file, library, "slew_derate_from_library"), 0.75);
  EXPECT_EQ(number_of(file, library, "nom_temperature"), 100);
  EXPECT_EQ(library.attribute("current_unit")->values.at(0), "1uA");
  EXPECT_EQ(library.attribute("leakage_power_unit")->values.at(0), "1pW");
  const LibertyGroup *conditions = library.group("operating_conditions", "ff_100C_1v95");
  ASSERT_NE(conditions, nullptr);
  EXPECT_EQ(number_of(file, *conditions, "voltage"), 1.95);
  EXPECT_EQ(number_of(file, *conditions, "process"), 1.1);
  EXPECT_EQ(library.groups_of("lu_table_template").size(), 2u);  // Q's 3x4 and Q_N's 4x3
  int maps = 0;
  for (const LibertyAttribute &attribute : library.attributes) maps += attribute.name == "voltage_map";
  EXPECT_EQ(maps, 4);
}

TEST(LibertyWriter, PrintsNineSignificantDigits) {
  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  texts[0].text = replaced(texts[0].text, "{0.2811 0.3054", "{0.281123456 0.3054");
  LibertyCell input = dfxtp_4_input();
  input.results = parse_results(texts);
  std::string text = render_liberty(input).text;
  EXPECT_NE(text.find("\"0.281123456, 0.3054"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Greatest values, in both orders
// ----------------------------------------------------------------------------
// ----------------------------------------------------------------------------
// Delay arcs left out
// ----------------------------------------------------------------------------
// Q's arc passes and Q_N's misses, and the one arc takes the cell out
TEST(LibertyWriter, LeftOutDelayArcTakesTheCellOut) {
  const std::string path = kOut + "/delay_miss/dfxbp_1.lib";
  std::filesystem::create_directories(kOut + "/delay_miss");
  std::ofstream(path) << "older\n";

  try {
    write_liberty(dfxbp_input(dfxbp_texts()), path);
    FAIL() << "a cell with a delay arc left out was written";
  } catch (const CellLeftOut &left_out) {
    EXPECT_EQ(left_out.cell(), "dfxbp_1");
    const std::string line = "dfxbp_1 ff_100C_1v95: arc CLK to Q_N rising_edge left out, "
                             "fall_transition error 9.75 ps (8.6%) at 1.13 ns, 0.0367 pF";
    EXPECT_EQ(std::string(left_out.what()),
              "dfxbp_1 at ff_100C_1v95 is not written, because a delay arc is left out: " + line);
    EXPECT_EQ(left_out.keys(), std::vector<std::string>{"dfxbp_1/Q_N/rising_edge"});
    EXPECT_EQ(left_out.lines(), std::vector<std::string>{line});
    EXPECT_EQ(left_out.row(), "sneakpulse:liberty:sky130_fd_sc_hd__dfxbp_1/ff/present  left out of the extracted "
                              "library at ff_100C_1v95, because delay arc CLK to Q_N rising_edge misses, "
                              "fall_transition error 9.75 ps (8.6%) at 1.13 ns, 0.0367 pF, in " +
                                  kCases + "/dfxbp_1/clock_to_q_Q_N.tcl");
  }
  EXPECT_FALSE(std::filesystem::exists(path));
  EXPECT_FALSE(std::filesystem::exists(path + ".partial"));
}

// Constraints and pulse widths pass, and were once written without the arc
TEST(LibertyWriter, ClockToQMissLeavesNoFileAndGivesTheRow) {
  const std::string path = kOut + "/clock_to_q_miss/dfxtp_4.lib";
  std::filesystem::create_directories(kOut + "/clock_to_q_miss");
  std::ofstream(path) << "older\n";

  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  ResultText &clock_to_q = texts[text_of_kind("clock_to_q.tcl")];
  clock_to_q.text = replaced(clock_to_q.text, "misses {}", "misses {cell_fall rise_transition}");
  LibertyCell input = dfxtp_4_input();
  input.results = parse_results(texts);
  std::string row;
  try {
    write_liberty(input, path);
    FAIL() << "a cell whose clock-to-Q misses was written";
  } catch (const CellLeftOut &left_out) {
    row = left_out.row();
    EXPECT_EQ(left_out.keys(), std::vector<std::string>{"dfxtp_4/Q/rising_edge"});
  }
  EXPECT_EQ(row, "sneakpulse:liberty:sky130_fd_sc_hd__dfxtp_4/tt/present  left out of the extracted library at "
                 "tt_025C_1v80, because delay arc CLK to Q rising_edge misses, cell_fall error 0.93 ps (0.27%) at "
                 "0.0775 ns, 0.0707 pF; rise_transition error 1.64 ps (1.9%) at 0.66 ns, 0.0224 pF, in " +
                     clock_to_q.source);
  EXPECT_FALSE(std::filesystem::exists(path));

  // The plain library is judged by its own configuration
  for (ResultText &text : texts) text.text = replaced(text.text, "netlist extracted", "netlist plain");
  input.results = parse_results(texts);
  try {
    render_liberty(input);
    FAIL() << "a plain cell whose clock-to-Q misses was written";
  } catch (const CellLeftOut &left_out) {
    EXPECT_EQ(left_out.row().rfind("plain:liberty:sky130_fd_sc_hd__dfxtp_4/tt/present  left out of the plain "
                                   "library at tt_025C_1v80, because delay arc CLK to Q",
                                   0),
              0u)
        << left_out.row();
  }

  // A netlist kind that no configuration judges has no row to give
  for (ResultText &text : texts) text.text = replaced(text.text, "netlist plain", "netlist unknown");
  input.results = parse_results(texts);
  std::string message = error_of([&] { render_liberty(input); });
  EXPECT_NE(message.find(texts[text_of_kind("pin_capacitance.tcl")].source +
                         ": key netlist: 'unknown' is judged by no signoff configuration"),
            std::string::npos)
      << message;
}

TEST(LibertyWriter, LargestSlewOverArcsInEitherOrder) {
  std::vector<ResultText> texts = dfxbp_texts();
  texts[1].text = replaced(texts[1].text, "misses {fall_transition}", "misses {}");
  LibertyText second = render_liberty(dfxbp_input(texts));
  LibertyFile file = parse_liberty(second.text, "second", LibertyReadOptions{});
  EXPECT_TRUE(second.left_out.empty());
  EXPECT_EQ(number_of(file, pin_group(file, "sky130_fd_sc_hd__dfxbp_1", "CLK"), "max_transition"), 1.6);
  EXPECT_EQ(number_of(file, pin_group(file, "sky130_fd_sc_hd__dfxbp_1", "Q_N"), "max_capacitance"), 0.09);
  EXPECT_EQ(number_of(file, pin_group(file, "sky130_fd_sc_hd__dfxbp_1", "Q_N"), "max_transition"), 0.5296);

  // Same results with the pins exchanged, so the wider grid is the first arc's
  texts[0].text = replaced(texts[0].text, "pin Q\n", "pin Q_N\n");
  texts[1].text = replaced(texts[1].text, "pin Q_N\n", "pin Q\n");
  LibertyText first = render_liberty(dfxbp_input(texts));
  LibertyFile swapped = parse_liberty(first.text, "first", LibertyReadOptions{});
  EXPECT_EQ(number_of(swapped, pin_group(swapped, "sky130_fd_sc_hd__dfxbp_1", "CLK"), "max_transition"), 1.6);
  EXPECT_EQ(number_of(swapped, pin_group(swapped, "sky130_fd_sc_hd__dfxbp_1", "Q"), "max_transition"), 0.5296);
  EXPECT_EQ(number_of(swapped, pin_group(swapped, "sky130_fd_sc_hd__dfxbp_1", "Q_N"), "max_transition"), 1.6248);
  EXPECT_EQ(swapped.library.groups_of("lu_table_template").size(), 2u);
}

// ----------------------------------------------------------------------------
// Cells left out
// ----------------------------------------------------------------------------
TEST(LibertyWriter, CellWithEveryArcLeftOutIsNotWritten) {
  const std::string path = kOut + "/missed/dfxtp_4.lib";
  std::filesystem::create_directories(kOut + "/missed");
  std::ofstream(path) << "stale\n";

  LibertyCell input = dfxtp_4_input();
  input.cell = read_cell_definition(kCases + "/missed/cells/dfxtp_4.tcl");
  std::vector<ResultText> texts;
  for (const std::string &file : kResultFiles)
    if (file != "min_pulse_width.tcl")
      texts.push_back(read_result_text(kCases + "/missed/extracted/tt/dfxtp_4/" + file));
  input.results = parse_results(texts);
  try {
    write_liberty(input, path);
    FAIL() << "a cell with every arc left out was written";
  } catch (const CellLeftOut &left_out) {
    EXPECT_EQ(left_out.cell(), "dfxtp_4");
    std::string message = left_out.what();
    EXPECT_NE(message.find("dfxtp_4 at tt_025C_1v80 is not written"), std::string::npos) << message;
    EXPECT_NE(message.find("cell_rise error 24.6 ps (7.8%) at 0.11 ns, 0.0224 pF"), std::string::npos)
        << message;
    const std::vector<std::string> keys = {"dfxtp_4/Q/rising_edge", "dfxtp_4/D/setup_rising/rise_constraint",
                                           "dfxtp_4/D/setup_rising/fall_constraint",
                                           "dfxtp_4/D/hold_rising/rise_constraint",
                                           "dfxtp_4/D/hold_rising/fall_constraint"};
    EXPECT_EQ(left_out.keys(), keys);
    ASSERT_EQ(left_out.lines().size(), keys.size());
    EXPECT_NE(left_out.lines()[1].find("setup_rising rise_constraint left out, refinement error 4.2 ps at "
                                       "0.3775 ns, 0.0775 ns (bound 2 ps)"),
              std::string::npos)
        << left_out.lines()[1];
    EXPECT_NE(left_out.lines()[2].find("unseen point error 3.01 ps at 0.1815 ns, 0.825 ns (bound 3 ps)"),
              std::string::npos)
        << left_out.lines()[2];
    EXPECT_NE(left_out.lines()[3].find("unseen point error -4 ps at 0.85 ns, 1.325 ns"), std::string::npos)
        << left_out.lines()[3];
    EXPECT_NE(left_out.lines()[4].find("refinement error 2.6 ps at 1.25 ns, 0.75 ns (bound 2 ps); unseen point "
                                       "error 3.5 ps at 0.85 ns, 1.325 ns"),
              std::string::npos)
        << left_out.lines()[4];
  }
  EXPECT_FALSE(std::filesystem::exists(path));

  // With no delay arc in the cell, the constraints alone take it out
  input.cell.arcs.erase(input.cell.arcs.begin());
  input.results.clock_to_q.clear();
  try {
    render_liberty(input);
    FAIL() << "a cell with every constraint left out was written";
  } catch (const CellLeftOut &left_out) {
    EXPECT_NE(std::string(left_out.what()).find("is not written, because every arc is left out: dfxtp_4 "
                                                "tt_025C_1v80: arc CLK to D setup_rising rise_constraint left out"),
              std::string::npos)
        << left_out.what();
    EXPECT_EQ(left_out.row().rfind("sneakpulse:liberty:sky130_fd_sc_hd__dfxtp_4/tt/present  left out of the "
                                   "extracted library at tt_025C_1v80, because every arc is left out, dfxtp_4 "
                                   "tt_025C_1v80: arc CLK to D setup_rising rise_constraint left out, refinement "
                                   "error 4.2 ps",
                                   0),
              0u)
        << left_out.row();
  }
}

// An error, unlike a cell left out, keeps the older file byte for byte
TEST(LibertyWriter, FailedWriteKeepsOlderFile) {
  const std::string path = kOut + "/failed/dfxtp_4.lib";
  std::filesystem::create_directories(kOut + "/failed");
  std::ofstream(path) << "older\n";

  LibertyCell input = dfxtp_4_input();
  input.conditions = "ss_n40C_1v44";
  EXPECT_NE(error_of([&] { write_liberty(input, path); }).find("differ from the conditions asked for"),
            std::string::npos);
  EXPECT_EQ(text_of(path), "older\n");
  EXPECT_FALSE(std::filesystem::exists(path + ".partial"));

  // A folder in the way of the temporary file
  std::filesystem::create_directories(path + ".partial/blocked");
  EXPECT_NE(error_of([&] { write_liberty(dfxtp_4_input(), path); }).find("cannot be written"),
            std::string::npos);
  EXPECT_EQ(text_of(path), "older\n");
  std::filesystem::remove_all(path + ".partial");
}

TEST(LibertyWriter, FlowListsALeftOutCellAndGoesOn) {
  const std::string out = kOut + "/flow_missed";
  std::filesystem::remove_all(out);
  std::filesystem::create_directories(out);
  std::ofstream(out + "/dfxtp_4.lib") << "older\n";
  // Results under the project root are named from it, as the default
  // build/results is
  std::string output;
  int status = run(std::string(SNEAKPULSE_BINARY) +
                       " flow/write_liberty.tcl -corner tt -kind extracted -cells dfxtp_4 -results " + kCases +
                       "/missed -cell_dir tests/cases/liberty_writer/missed/cells -out " + out,
                   output);
  EXPECT_EQ(status, 0) << output;
  EXPECT_FALSE(std::filesystem::exists(out + "/dfxtp_4.lib"));
  std::string listed = text_of(out + "/left_out.txt");
  EXPECT_EQ(listed.rfind("dfxtp_4  ", 0), 0u) << listed;
  EXPECT_NE(listed.find("cell_rise error 24.6 ps"), std::string::npos) << listed;

  // Each table left out stands on a line of its own under its key
  EXPECT_NE(listed.find("\ndfxtp_4/Q/rising_edge  dfxtp_4 tt_025C_1v80: arc CLK to Q rising_edge left out"),
            std::string::npos)
      << listed;
  EXPECT_NE(listed.find("\ndfxtp_4/D/setup_rising/fall_constraint  dfxtp_4 tt_025C_1v80: arc CLK to D "
                        "setup_rising fall_constraint left out, unseen point error 3.01 ps"),
            std::string::npos)
      << listed;
  EXPECT_NE(listed.find("\ndfxtp_4/D/hold_rising/fall_constraint  "), std::string::npos) << listed;

  // The row for signoff/pending, in its own file and printed last
  const std::string row = "sneakpulse:liberty:sky130_fd_sc_hd__dfxtp_4/tt/present  left out of the extracted "
                          "library at tt_025C_1v80, because delay arc CLK to Q rising_edge misses, cell_rise error "
                          "24.6 ps (7.8%) at 0.11 ns, 0.0224 pF, in "
                          "tests/cases/liberty_writer/missed/extracted/tt/dfxtp_4/clock_to_q.tcl";
  EXPECT_EQ(text_of(out + "/pending.txt"), row + "\n");
  const std::string printed = "signoff/pending needs these rows (listed in " + out + "/pending.txt):\n" + row + "\n";
  EXPECT_EQ(output.size() - output.rfind(printed), printed.size()) << output;
}

// ----------------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------------
TEST(LibertyWriter, MissingResultFails) {
  std::string missing = kCases + "/missing/extracted/tt/dfxtp_4/pin_capacitance.tcl";
  EXPECT_NE(error_of([&] { read_result_text(missing); }).find(missing + ": cannot be read"), std::string::npos);

  LibertyCell input = dfxtp_4_input();
  input.results = parse_results({read_result_text(tt_results("dfxtp_4", "clock_to_q.tcl"))});
  EXPECT_NE(error_of([&] { render_liberty(input); }).find("needs exactly one pin_capacitance result, has 0"),
            std::string::npos);

  input.results = parse_results({read_result_text(tt_results("dfxtp_4", "pin_capacitance.tcl"))});
  EXPECT_NE(error_of([&] { render_liberty(input); })
                .find("arc CLK to Q has 0 clock_to_q results, needs exactly one"),
            std::string::npos);
}

TEST(LibertyWriter, FlowFailsNamingAMissingResultFile) {
  std::string output;
  int status = run(std::string(SNEAKPULSE_BINARY) +
                       " flow/write_liberty.tcl -corner tt -kind extracted -cells dfxtp_4"
                       " -results tests/cases/liberty_writer/missing -out " + kOut + "/flow_missing",
                   output);
  EXPECT_NE(status, 0) << output;
  EXPECT_NE(output.find("result file tests/cases/liberty_writer/missing/extracted/tt/dfxtp_4/"
                        "pin_capacitance.tcl is missing"),
            std::string::npos)
      << output;
}

TEST(LibertyWriter, GarbledResultsFailNamingFileAndKey) {
  struct Case {
    std::string file;
    std::string message;
  };
  const std::vector<Case> cases = {
      {"short_row.tcl", "key cell_fall row 1: holds 3 values, index_2 holds 4"},
      {"bad_number.tcl", "key rise_transition row 2: '0.18x73' is not a number"},
      {"unbalanced.tcl", ": not a well-formed Tcl dict"},
      {"unknown_miss.tcl", "key refinement misses: cell_rise_slope is not a clock_to_q table"},
      {"no_index_2.tcl", "key index_2 is missing"},
  };
  for (const Case &item : cases) {
    std::string path = kCases + "/garbled/" + item.file;
    std::string message = error_of([&] { parse_results({read_result_text(path)}); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_NE(message.find(item.message), std::string::npos) << message;
  }
}

TEST(LibertyWriter, EditedResultsFailNamingKey) {
  ResultText clock_to_q = read_result_text(tt_results("dfxtp_4", "clock_to_q.tcl"));
  ResultText capacitance = read_result_text(tt_results("dfxtp_4", "pin_capacitance.tcl"));
  const std::vector<Case> cases = {
      {edit(clock_to_q, "misses {}", "misses {cell_fall}\n    worst {}"), "key refinement worst cell_fall is missing"},
      {edit(clock_to_q, "index_1 {0.02 0.3 1.2}", "index_1 {0.02 1.2 0.3}"), "key index_1: point 2 does not increase"},
      {edit(clock_to_q, "added_1 {0.3}", "added_1 {0.4}"), "key refinement added_1: point 0.4 is not on index_1"},
      {edit(clock_to_q, "{0.0287 0.0495", "{-0.0287 0.0495"),
       "key fall_transition row 0 value 0 (0.02 ns, 0.001 pF): -0.0287 ns is not a positive transition"},
      {edit(clock_to_q, "kind clock_to_q", "kind clock_to_q_slope"), "key kind: 'clock_to_q_slope' is not a result"},
      {edit(capacitance, "D {rise_capacitance 0.0016219", "D {rise_capacitanse 0.0016219"),
       "key pins D rise_capacitance is missing"},
      {edit(capacitance, "capacitance 0.0015846", "capacitance 0"), "key pins D capacitance: 0 pF is not positive"},
  };
  for (const Case &item : cases) {
    std::string message = error_of([&] { parse_results({item.text}); });
    EXPECT_NE(message.find(item.text.source), std::string::npos) << message;
    EXPECT_NE(message.find(item.message), std::string::npos) << message;
  }

  // Pins of the capacitance result against the cell definition
  LibertyCell input = dfxtp_4_input();
  input.results = parse_results({clock_to_q, edit(capacitance, "    D {", "    DE {")});
  std::string message = error_of([&] { render_liberty(input); });
  EXPECT_NE(message.find(capacitance.source + ": key pins D is missing"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// Results that are well formed but impossible
// ----------------------------------------------------------------------------
TEST(LibertyWriter, ImpossibleResultsNameFileKeyAndRemake) {
  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  const ResultText clock_to_q = texts[text_of_kind("clock_to_q.tcl")];
  const ResultText capacitance = texts[text_of_kind("pin_capacitance.tcl")];
  const ResultText setup = texts[text_of_kind("setup_rise.tcl")];
  const ResultText hold = texts[text_of_kind("hold_fall.tcl")];
  const ResultText width = texts[text_of_kind("min_pulse_width.tcl")];
  const std::vector<Case> cases = {
      {edit(clock_to_q, "{0.2811 0.3054", "{-0.2811 0.3054"),
       "key cell_rise row 0 value 0 (0.02 ns, 0.001 pF): -0.2811 ns is not a positive delay"},
      {edit(clock_to_q, "{0.4871 0.5089", "{0.4871 0"),
       "key cell_fall row 2 value 1 (1.2 ns, 0.01 pF): 0 ns is not a positive delay"},
      {edit(clock_to_q, "{0.0312 0.0577", "{0 0.0577"),
       "key rise_transition row 0 value 0 (0.02 ns, 0.001 pF): 0 ns is not a positive transition"},
      {edit(clock_to_q, "{0.0352 0.0548 0.1459 0.6631}", "{0.0352 0.0548 0.1459 NaN}"),
       "key fall_transition row 2 value 3 (1.2 ns, 0.2 pF): NaN is not finite"},
      {edit(clock_to_q, "{0.3102 0.3317", "{-nan 0.3317"),
       "key cell_fall row 0 value 0 (0.02 ns, 0.001 pF): -nan is not finite"},
      {edit(capacitance, "capacitance 0.0015846}", "capacitance NaN}"), "key pins D capacitance: NaN is not finite"},
      {edit(capacitance, "rise_capacitance 0.0016219", "rise_capacitance -0.0016219"),
       "key pins D rise_capacitance: -0.0016219 pF is not positive"},
      {edit(setup, "{0.061551 0.0726005", "{nan 0.0726005"),
       "key values row 0 value 0 (0.01 ns, 0.01 ns): nan is not finite"},
      {edit(hold, "{0.1815 0.16925 -0.05011113}", "{0.1815 0.16925 -Inf}"), "key unseen point 0: -Inf is not finite"},
      {edit(setup, "{0.1815 0.16925 0.05238844}", "{0.1815 0.16925 NaN}"), "key unseen point 0: NaN is not finite"},
      {edit(setup, "reference {0.31121", "reference {inf"), "key reference value 0 (0.01 ns): inf is not finite"},
      {edit(width, "high {0.2105", "high {NaN"), "key high value 0 (0.01 ns): NaN is not finite"},
      {edit(width, "low {0.1504", "low {-0.1504"),
       "key low value 0 (0.01 ns): -0.1504 ns is not a positive pulse width"},
  };
  for (const Case &item : cases) {
    std::string message = error_of([&] { parse_results({item.text}); });
    const std::string remake = ". make liberty keeps a result newer than its inputs, so remake it from the project "
                               "root with: rm " + item.text.source +
                               " && make liberty CELLS=dfxtp_4 CORNER=tt KIND=extracted";
    EXPECT_EQ(message.rfind(item.text.source + ": " + item.message, 0), 0u) << message;
    EXPECT_EQ(message.size() - message.rfind(remake), remake.size()) << message;
  }

  // The whole of one message
  EXPECT_EQ(error_of([&] { parse_results({cases[0].text}); }),
            clock_to_q.source + ": key cell_rise row 0 value 0 (0.02 ns, 0.001 pF): -0.2811 ns is not a positive "
            "delay. make liberty keeps a result newer than its inputs, so remake it from the project root with: rm " +
            clock_to_q.source + " && make liberty CELLS=dfxtp_4 CORNER=tt KIND=extracted");

  // The command follows the result's own cell, corner and netlist
  ResultText plain = edit(edit(edit(clock_to_q, "netlist extracted", "netlist plain"), "corner tt", "corner ss"),
                          "{0.0312 0.0577", "{0 0.0577");
  std::string message = error_of([&] { parse_results({plain}); });
  EXPECT_NE(message.find("rm " + plain.source + " && make liberty CELLS=dfxtp_4 CORNER=ss KIND=plain"),
            std::string::npos)
      << message;

  // A garbled number is no measurement, so it has no remake command
  message = error_of([&] { parse_results({edit(clock_to_q, "{0.0312 0.0577", "{0.03l2 0.0577")}); });
  EXPECT_NE(message.find("key rise_transition row 0: '0.03l2' is not a number"), std::string::npos) << message;
  EXPECT_EQ(message.find("make liberty"), std::string::npos) << message;
}

// Each rule at its limit and just past it
TEST(LibertyWriter, ImpossibleResultLimitsJustPast) {
  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  const ResultText clock_to_q = texts[text_of_kind("clock_to_q.tcl")];
  const ResultText capacitance = texts[text_of_kind("pin_capacitance.tcl")];
  const ResultText setup = texts[text_of_kind("setup_rise.tcl")];
  const ResultText width = texts[text_of_kind("min_pulse_width.tcl")];
  auto message_of = [](ResultText text, const std::string &from, const std::string &to) {
    text.text = replaced(text.text, from, to);
    return error_of([&] { parse_results({text}); });
  };

  // Transitions down to the step check's 0.1 ps
  ASSERT_EQ(kTimeStepBound.floor, 1e-4);
  EXPECT_EQ(message_of(clock_to_q, "{0.0312 0.0577", "{0.0001 0.0577"), "no error");
  EXPECT_EQ(message_of(clock_to_q, "{0.0312 0.0577", "{0.00010001 0.0577"), "no error");
  std::string message = message_of(clock_to_q, "{0.0312 0.0577", "{0.00009999 0.0577");
  EXPECT_NE(message.find("key rise_transition row 0 value 0 (0.02 ns, 0.001 pF): 9.999e-05 ns transition is "
                         "below the step check's resolution of 0.0001 ns"),
            std::string::npos)
      << message;
  message = message_of(clock_to_q, "{0.0352 0.0548 0.1459 0.6631}", "{0.0352 0.0548 0.1459 0.00009999}");
  EXPECT_NE(message.find("key fall_transition row 2 value 3 (1.2 ns, 0.2 pF): 9.999e-05 ns transition"),
            std::string::npos)
      << message;

  // Delays, capacitances and pulse widths above zero
  EXPECT_EQ(message_of(clock_to_q, "{0.2811 0.3054", "{1e-9 0.3054"), "no error");
  EXPECT_NE(message_of(clock_to_q, "{0.2811 0.3054", "{-1e-9 0.3054").find("-1e-09 ns is not a positive delay"),
            std::string::npos);
  EXPECT_EQ(message_of(capacitance, "capacitance 0.0015846}", "capacitance 1e-9}"), "no error");
  EXPECT_NE(message_of(capacitance, "capacitance 0.0015846}", "capacitance -1e-9}").find("-1e-09 pF is not positive"),
            std::string::npos);
  EXPECT_EQ(message_of(width, "low {0.1504", "low {1e-9"), "no error");
  EXPECT_NE(message_of(width, "low {0.1504", "low {0").find("0 ns is not a positive pulse width"), std::string::npos);

  // Setup and hold may take either sign, but must be finite
  EXPECT_EQ(message_of(setup, "{0.061551 0.0726005", "{-1e300 0.0726005"), "no error");
  EXPECT_NE(message_of(setup, "{0.061551 0.0726005", "{-1e400 0.0726005").find("-1e400 is not finite"),
            std::string::npos);
}

TEST(LibertyWriter, ConditionsAndCornerMustAgree) {
  LibertyCell input = dfxtp_4_input();
  input.conditions = "ss_n40C_1v44";
  EXPECT_NE(error_of([&] { render_liberty(input); })
                .find("operating_conditions 'tt_025C_1v80' differ from the conditions asked for, 'ss_n40C_1v44'"),
            std::string::npos);

  // ff results under an ff header, but the capacitances said tt
  std::vector<ResultText> texts = dfxbp_texts();
  texts[2].text = replaced(texts[2].text, "corner ff", "corner tt");
  std::string message = error_of([&] { render_liberty(dfxbp_input(texts)); });
  EXPECT_NE(message.find("key corner: 'ff' differs from 'tt'"), std::string::npos) << message;
}

TEST(LibertyWriter, HeaderLimits) {
  LibertyCell input = dfxbp_input(dfxbp_kept_texts());
  auto check = [&](auto change) {
    LibertyCell changed = input;
    change(changed.header);
    return error_of([&] { render_liberty(changed); });
  };
  EXPECT_EQ(check([](KitHeader &h) { h.thresholds.slew_lower_rise_pct = 89.999; }), "no error");
  EXPECT_NE(check([](KitHeader &h) { h.thresholds.slew_lower_rise_pct = 90; }).find("rising edge"), std::string::npos);
  EXPECT_EQ(check([](KitHeader &h) { h.thresholds.slew_upper_fall_pct = 100; }), "no error");
  EXPECT_NE(check([](KitHeader &h) { h.thresholds.slew_upper_fall_pct = 100.001; }).find("falling edge"),
            std::string::npos);
  EXPECT_EQ(check([](KitHeader &h) { h.thresholds.input_rise_pct = 99.999; }), "no error");
  EXPECT_NE(check([](KitHeader &h) { h.thresholds.input_rise_pct = 100; }).find("input_threshold_pct_rise 100"),
            std::string::npos);
  EXPECT_NE(check([](KitHeader &h) { h.thresholds.slew_derate = 0; }).find("slew_derate_from_library"),
            std::string::npos);
  EXPECT_NE(check([](KitHeader &h) { h.units.time = "1ps"; }).find("time_unit '1ps'"), std::string::npos);
  EXPECT_NE(check([](KitHeader &h) { h.units.capacitive_load_scale = 1000; }).find("capacitive_load_unit"),
            std::string::npos);
  EXPECT_NE(check([](KitHeader &h) { h.voltage_map.pop_back(); }).find("voltage_map has no VNB"),
            std::string::npos);
}

TEST(LibertyWriter, CellDefinitionChecks) {
  std::string text = text_of(kRoot + "/cells/dfxtp_4.tcl");
  std::string dict = text.substr(text.find('{') + 1);
  dict = dict.substr(0, dict.rfind('}'));
  EXPECT_EQ(parse_cell_definition(dict, "copy").kit_cell, "sky130_fd_sc_hd__dfxtp_4");
  EXPECT_NE(error_of([&] { parse_cell_definition(replaced(dict, "functions  {Q IQ}", "functions {}"), "copy"); })
                .find("copy: key functions Q: is missing"),
            std::string::npos);
  EXPECT_NE(error_of([&] { parse_cell_definition(replaced(dict, "VNB pwell", "VNB substrate"), "copy"); })
                .find("copy: key supplies: type 'substrate' of VNB"),
            std::string::npos);
  EXPECT_NE(error_of([&] { parse_cell_definition(replaced(dict, "clock      CLK", "clock      CK"), "copy"); })
                .find("copy: key clock: CK is not an input"),
            std::string::npos);
  EXPECT_NE(error_of([&] { read_cell_definition(kCases + "/nokit_cell.tcl"); }).find("nokit_cell.tcl: cannot be read"),
            std::string::npos);
}

// ----------------------------------------------------------------------------
// Area from the kit LEF
// ----------------------------------------------------------------------------
TEST(LibertyWriter, LefArea) {
  EXPECT_NEAR(read_lef_area(kit_lef(), "sky130_fd_sc_hd__dfxtp_4"), 8.74 * 2.72, 1e-12);
  EXPECT_NEAR(read_lef_area(kit_lef(), "sky130_fd_sc_hd__dfxtp_1"), 7.36 * 2.72, 1e-12);
  EXPECT_NE(error_of([&] { read_lef_area(kit_lef(), "nokit_dfxtp_1"); }).find("MACRO nokit_dfxtp_1 is missing"),
            std::string::npos);
  std::string bad = kCases + "/bad_size.lef";
  EXPECT_NE(error_of([&] { read_lef_area(bad, "case_cell_1"); }).find(bad + ": MACRO case_cell_1: SIZE '1.38 BY two ;'"),
            std::string::npos);
  EXPECT_NE(error_of([&] { read_lef_area(bad, "case_cell_2"); }).find("MACRO case_cell_2 has no SIZE"),
            std::string::npos);
}

// ----------------------------------------------------------------------------
// The write_liberty command
// ----------------------------------------------------------------------------
TEST(LibertyWriter, CommandLeavesOutACellAndGivesItsRow) {
  const std::string kit_ff = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib";
  const std::string out = kOut + "/command/dfxbp_1.lib";
  std::filesystem::create_directories(kOut + "/command");
  std::ofstream(out) << "older\n";

  // The committed case misses on Q_N
  std::string output;
  EXPECT_NE(run(std::string(SNEAKPULSE_BINARY) + " tests/cases/liberty_writer/write_dfxbp.tcl " + kit_ff + " " + out,
                output),
            0);
  EXPECT_NE(output.find("write_liberty: dfxbp_1 at ff_100C_1v95 is not written, because a delay arc is left out: "
                        "dfxbp_1 ff_100C_1v95: arc CLK to Q_N rising_edge left out, "
                        "fall_transition error 9.75 ps (8.6%) at 1.13 ns, 0.0367 pF"),
            std::string::npos)
      << output;
  EXPECT_NE(output.find("\nrow: sneakpulse:liberty:sky130_fd_sc_hd__dfxbp_1/ff/present  left out of the extracted "
                        "library at ff_100C_1v95, because delay arc CLK to Q_N rising_edge misses, fall_transition "
                        "error 9.75 ps (8.6%) at 1.13 ns, 0.0367 pF, in "),
            std::string::npos)
      << output;
  EXPECT_FALSE(std::filesystem::exists(out));

  // A copy of the case with Q_N kept is written
  const std::string copy = kOut + "/command/case";
  std::filesystem::remove_all(copy);
  std::filesystem::create_directories(copy + "/dfxbp_1");
  std::filesystem::copy(kCases + "/write_dfxbp.tcl", copy + "/write_dfxbp.tcl");
  std::filesystem::copy(kCases + "/dfxbp_1", copy + "/dfxbp_1");
  const std::string q_n = copy + "/dfxbp_1/clock_to_q_Q_N.tcl";
  std::string kept = replaced(text_of(q_n), "misses {fall_transition}", "misses {}");
  std::ofstream(q_n, std::ios::trunc) << kept;
  const std::string script = std::string(SNEAKPULSE_BINARY) + " " + copy + "/write_dfxbp.tcl " + kit_ff + " " + out;
  EXPECT_EQ(run(script, output), 0) << output;
  LibertyFile file = read_liberty(out, LibertyReadOptions{});
  EXPECT_EQ(file.library.name(), "sneakpulse_dfxbp_1_ff_100C_1v95");
  EXPECT_EQ(file.library.attribute("default_operating_conditions")->values.at(0), "ff_100C_1v95");

  // A stray option and a kit Liberty of another corner fail, and leave the
  // file of the earlier call as it was
  const std::string earlier = text_of(out);
  EXPECT_NE(run(script + " -slew 0.1", output), 0);
  EXPECT_NE(output.find("write_liberty: bad option '-slew'"), std::string::npos) << output;
  EXPECT_EQ(text_of(out), earlier);
  EXPECT_NE(run(std::string(SNEAKPULSE_BINARY) + " " + copy + "/write_dfxbp.tcl " + hd_tt_lib() + " " + out, output),
            0);
  EXPECT_NE(output.find("differ from the conditions asked for, 'ff_100C_1v95'"), std::string::npos) << output;
  EXPECT_EQ(text_of(out), earlier);
}

// ----------------------------------------------------------------------------
// Setup, hold and pulse width groups
// ----------------------------------------------------------------------------
TEST(LibertyWriter, ConstraintGroupsReadBack) {
  const std::string path = kOut + "/constraints/dfxtp_4.lib";
  LibertyCell input = dfxtp_4_input();
  LibertyText written = write_liberty(input, path);
  EXPECT_TRUE(written.left_out.empty());
  LibertyFile file = read_liberty(path, LibertyReadOptions{});
  const std::string cell = "sky130_fd_sc_hd__dfxtp_4";

  // Templates by table size
  for (const char *name : {"sneakpulse_constraint_6x5", "sneakpulse_constraint_5x5"}) {
    const LibertyGroup *pattern = file.library.group("lu_table_template", name);
    ASSERT_NE(pattern, nullptr) << name;
    EXPECT_EQ(pattern->attribute("variable_1")->values.at(0), "related_pin_transition");
    EXPECT_EQ(pattern->attribute("variable_2")->values.at(0), "constrained_pin_transition");
  }
  const LibertyGroup *pulse = file.library.group("lu_table_template", "sneakpulse_pulse_5");
  ASSERT_NE(pulse, nullptr);
  EXPECT_EQ(pulse->attribute("variable_1")->values.at(0), "related_pin_transition");
  EXPECT_EQ(pulse->attribute("variable_2"), nullptr);

  // Each edge in its own table; rise and fall differ everywhere in these cases
  for (const ConstraintRecord &record : input.results.constraints) {
    std::string table = record.edge == "rise" ? "rise_constraint" : "fall_constraint";
    Table2D read = read_liberty_table(path, cell, "D", "CLK", record.timing_type, table);
    EXPECT_EQ(read.index1, record.table.index1) << record.kind;
    EXPECT_EQ(read.index2, record.table.index2) << record.kind;
    EXPECT_EQ(read.values, record.table.values) << record.kind;
  }
  EXPECT_EQ(read_liberty_table(path, cell, "D", "CLK", "setup_rising", "rise_constraint").values[0][0], 0.061551);
  EXPECT_EQ(read_liberty_table(path, cell, "D", "CLK", "setup_rising", "fall_constraint").values[0][0], 0.1175008);
  EXPECT_EQ(read_liberty_table(path, cell, "D", "CLK", "hold_rising", "rise_constraint").values[4][4], 0.0155);
  EXPECT_EQ(read_liberty_table(path, cell, "D", "CLK", "hold_rising", "fall_constraint").values[4][4], 0.029);

  // Two groups on D, one on CLK, none with a timing_sense
  const LibertyGroup &d = pin_group(file, cell, "D");
  ASSERT_EQ(d.groups_of("timing").size(), 2u);
  EXPECT_EQ(d.groups_of("timing")[0]->attribute("timing_type")->values.at(0), "setup_rising");
  EXPECT_EQ(d.groups_of("timing")[1]->attribute("timing_type")->values.at(0), "hold_rising");
  const LibertyGroup &clk = pin_group(file, cell, "CLK");
  ASSERT_EQ(clk.groups_of("timing").size(), 1u);
  const LibertyGroup &width = *clk.groups_of("timing")[0];
  EXPECT_EQ(width.attribute("related_pin")->values.at(0), "CLK");
  EXPECT_EQ(width.attribute("timing_type")->values.at(0), "min_pulse_width");
  for (const LibertyGroup *timing : {d.groups_of("timing")[0], d.groups_of("timing")[1], &width})
    EXPECT_EQ(timing->attribute("timing_sense"), nullptr);

  // High pulse in rise_constraint, low pulse in fall_constraint
  Table2D high = read_liberty_table(path, cell, "CLK", "CLK", "min_pulse_width", "rise_constraint");
  Table2D low = read_liberty_table(path, cell, "CLK", "CLK", "min_pulse_width", "fall_constraint");
  const PulseWidthRecord &record = input.results.pulse_widths.at(0);
  EXPECT_EQ(high.index1, record.index_1);
  EXPECT_TRUE(high.index2.empty());
  ASSERT_EQ(high.values.size(), record.high.size());
  for (size_t i = 0; i < record.high.size(); ++i) {
    EXPECT_EQ(high.values[i].at(0), record.high[i]);
    EXPECT_EQ(low.values[i].at(0), record.low[i]);
  }
  EXPECT_EQ(high.values[0][0], 0.2105);
  EXPECT_EQ(low.values[0][0], 0.1504);
}

// The table is kept up to the specification's 3 ps and left out just past it,
// with the error of either sign
TEST(LibertyWriter, UnseenBoundJustPastBothWays) {
  struct Case {
    double error_ps;
    bool kept;
  };
  for (const Case &item : {Case{2.99, true}, Case{3.01, false}, Case{-2.99, true}, Case{-3.01, false}}) {
    LibertyCell input = dfxtp_4_input();
    ConstraintRecord &record = constraint_of(input, "setup_fall");
    UnseenPoint &point = record.unseen.at(1);
    point.simulated = lookup(record.table, point.related, point.constrained) - item.error_ps * 1e-3;

    LibertyText written = render_liberty(input);
    LibertyFile file = parse_liberty(written.text, "unseen case", LibertyReadOptions{});
    const LibertyGroup &setup = *pin_group(file, "sky130_fd_sc_hd__dfxtp_4", "D").groups_of("timing").at(0);
    EXPECT_EQ(setup.groups_of("rise_constraint").size(), 1u) << item.error_ps;
    EXPECT_EQ(setup.groups_of("fall_constraint").size(), item.kept ? 1u : 0u) << item.error_ps;
    if (item.kept) {
      EXPECT_TRUE(written.left_out.empty()) << item.error_ps;
      continue;
    }
    ASSERT_EQ(written.left_out.size(), 1u);
    char error[40];
    std::snprintf(error, sizeof error, "unseen point error %.4g ps", item.error_ps);
    const std::string line = "dfxtp_4 tt_025C_1v80: arc CLK to D setup_rising fall_constraint left out, " +
                             std::string(error) + " at 0.1815 ns, 0.825 ns (bound 3 ps)";
    EXPECT_EQ(written.left_out[0], line);
    EXPECT_EQ(written.left_out_keys.at(0), "dfxtp_4/D/setup_rising/fall_constraint");
    EXPECT_NE(written.text.find("Left out: " + line), std::string::npos);
  }
}

TEST(LibertyWriter, RefinementMissLeavesTableOut) {
  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  ResultText &hold = texts[text_of_kind("hold_rise.tcl")];
  hold.text = replaced(hold.text, "missed 0 error_ps {} at {}", "missed 1 error_ps 2.4 at {0.3775 0.75}");
  LibertyCell input = dfxtp_4_input();
  input.results = parse_results(texts);
  LibertyText written = render_liberty(input);
  ASSERT_EQ(written.left_out.size(), 1u);
  EXPECT_EQ(written.left_out[0], "dfxtp_4 tt_025C_1v80: arc CLK to D hold_rising rise_constraint left out, "
                                 "refinement error 2.4 ps at 0.3775 ns, 0.75 ns (bound 2 ps)");
  LibertyFile file = parse_liberty(written.text, "refinement case", LibertyReadOptions{});
  const LibertyGroup &hold_group = *pin_group(file, "sky130_fd_sc_hd__dfxtp_4", "D").groups_of("timing").at(1);
  EXPECT_EQ(hold_group.attribute("timing_type")->values.at(0), "hold_rising");
  EXPECT_TRUE(hold_group.groups_of("rise_constraint").empty());
  EXPECT_EQ(hold_group.groups_of("fall_constraint").size(), 1u);
}

TEST(LibertyWriter, GroupWithBothEdgesOutIsNotWritten) {
  LibertyCell input = dfxtp_4_input();
  for (const char *kind : {"setup_rise", "setup_fall"}) {
    ConstraintRecord &record = constraint_of(input, kind);
    record.unseen.at(0).simulated += 0.005;
  }
  LibertyText written = render_liberty(input);
  EXPECT_EQ(written.left_out.size(), 2u);
  LibertyFile file = parse_liberty(written.text, "both edges out", LibertyReadOptions{});
  std::vector<const LibertyGroup *> timings = pin_group(file, "sky130_fd_sc_hd__dfxtp_4", "D").groups_of("timing");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_EQ(timings[0]->attribute("timing_type")->values.at(0), "hold_rising");
  // Only the hold tables, 5 by 5, are left of the constraint templates
  EXPECT_EQ(file.library.group("lu_table_template", "sneakpulse_constraint_6x5"), nullptr);
  EXPECT_NE(file.library.group("lu_table_template", "sneakpulse_constraint_5x5"), nullptr);
}

// Every input takes the largest slew of the written tables, whichever they are
TEST(LibertyWriter, InputMaxTransitionIsLargestWrittenSlew) {
  auto max_transition = [](const LibertyCell &input, const std::string &pin) {
    LibertyFile file = parse_liberty(render_liberty(input).text, "slews", LibertyReadOptions{});
    return number_of(file, pin_group(file, "sky130_fd_sc_hd__dfxtp_4", pin), "max_transition");
  };
  LibertyCell input = dfxtp_4_input();
  EXPECT_EQ(max_transition(input, "D"), 1.5);

  // Clock-to-Q wider than the constraints
  input.results.clock_to_q.at(0).index_1.back() = 1.7;
  EXPECT_EQ(max_transition(input, "D"), 1.7);
  EXPECT_EQ(max_transition(input, "CLK"), 1.7);

  // Only the constrained axis of one constraint table wider
  input = dfxtp_4_input();
  ConstraintRecord &record = constraint_of(input, "hold_fall");
  record.table.index2.back() = 1.6;
  record.unseen = {{0.37, 0.7, lookup(record.table, 0.37, 0.7)}};
  EXPECT_EQ(max_transition(input, "CLK"), 1.6);

  // Constraints and pulse widths gone, clock-to-Q's 1.2 ns is left
  input = dfxtp_4_input();
  input.cell.arcs.resize(1);
  input.results.constraints.clear();
  input.results.pulse_widths.clear();
  EXPECT_EQ(max_transition(input, "D"), 1.2);
}

TEST(LibertyWriter, UnseenWorstInBothOrders) {
  Table2D table;
  table.index1 = {0.1, 0.5, 1.3};
  table.index2 = {0.2, 0.6};
  table.values = {{0.01, 0.03}, {0.02, 0.05}, {-0.01, 0.04}};
  UnseenPoint small{0.3, 0.4, lookup(table, 0.3, 0.4) - 0.001};
  UnseenPoint large{0.9, 0.25, lookup(table, 0.9, 0.25) + 0.0025};
  for (const auto &points : {std::vector<UnseenPoint>{small, large}, std::vector<UnseenPoint>{large, small}}) {
    UnseenWorst worst = unseen_worst(table, points);
    EXPECT_NEAR(worst.error, -0.0025, 1e-12);
    EXPECT_EQ(worst.point.related, 0.9);
    EXPECT_EQ(worst.point.constrained, 0.25);
  }
  EXPECT_NE(error_of([&] { unseen_worst(table, {}); }).find("no unseen point"), std::string::npos);
}

TEST(LibertyWriter, UnseenPointsOtherThanTheGridsFail) {
  ResultText setup = tt_texts("dfxtp_4")[text_of_kind("setup_rise.tcl")];
  const std::string block = "unseen {\n"
                            "    {0.1815 0.16925 0.05238844}\n"
                            "    {0.1815 0.825 0.08608737}\n"
                            "    {0.4265 0.16925 0.0312531}\n"
                            "    {0.925 1.325 0.05273125}\n"
                            "    {1.35 1.325 0.0176125}\n"
                            "}\n";
  struct Case {
    std::string from;
    std::string to;
    std::string message;
  };
  const std::vector<Case> cases = {
      // The five anchors, as a job wrote them before the points came from the grid
      {block, "unseen {{0.02 0.03 0.07} {0.18 0.62 0.08} {0.42 0.09 0.03} {0.9 1.1 0.05} {1.37 1.4 0.02}}\n",
       "key unseen point 0: (0.02, 0.03) is not the grid's unseen point (0.1815, 0.16925)"},
      // The points of the grid before 0.75 was added
      {"{0.925 1.325 ", "{0.85 1.325 ", "key unseen point 3: (0.85, 1.325) is not the grid's unseen point (0.925, 1.325)"},
      {"{0.4265 0.16925 ", "{0.5 0.16925 ", "key unseen point 2: (0.5, 0.16925) is not the grid's unseen point (0.4265, 0.16925)"},
      {"{0.1815 0.825 ", "{0.1815 0.8251 ", "key unseen point 1: (0.1815, 0.8251) is not the grid's unseen point (0.1815, 0.825)"},
      {"    {1.35 1.325 0.0176125}\n", "", "key unseen: holds 4 points, the grid has 5"},
      {"{0.1815 0.16925 0.05238844}", "{0.1815 0.16925}", "key unseen point 0: holds 2 values, needs related, constrained"},
      {"{0.1815 0.16925 0.05238844}", "{0.1815 0.16925 0.05z38844}", "key unseen point 0: '0.05z38844' is not a number"},
      {"{0.1815 0.16925 0.05238844}", "{0.1815 -0.16925 0.05238844}", "key unseen point 0: a transition is not positive"},
  };
  for (const Case &item : cases) {
    ResultText text = setup;
    text.text = replaced(text.text, item.from, item.to);
    std::string message = error_of([&] { parse_results({text}); });
    EXPECT_EQ(message.rfind(setup.source + ": " + item.message, 0), 0u) << message;
  }

  // A result of another grid is remade, not mended
  ResultText other = setup;
  other.text = replaced(other.text, "{0.925 1.325 ", "{0.85 1.325 ");
  EXPECT_NE(error_of([&] { parse_results({other}); }).find("remake it from the project root with: rm " + setup.source),
            std::string::npos);

  ResultText empty = setup;
  empty.text = replaced(empty.text, block, "unseen {}\n");
  EXPECT_NE(error_of([&] { parse_results({empty}); }).find(setup.source + ": key unseen: holds no point"),
            std::string::npos);
}

TEST(LibertyWriter, GarbledConstraintResultsFailNamingFileAndKey) {
  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  const ResultText setup = texts[text_of_kind("setup_rise.tcl")];
  const ResultText hold = texts[text_of_kind("hold_fall.tcl")];
  const ResultText width = texts[text_of_kind("min_pulse_width.tcl")];
  const std::vector<Case> cases = {
      {edit(setup, "edge rise", "edge fall"), "key edge: 'fall' is not the edge of kind setup_rise"},
      {edit(setup, "timing_type setup_rising", "timing_type hold_rising"),
       "key timing_type: 'hold_rising' is not a setup timing type, as kind setup_rise needs"},
      {edit(setup, "pin D\n", ""), "key pin is missing"},
      {edit(setup, "index_2 {0.01 0.255 0.5 1 1.5}", "index_2 {0.01 0.5 0.255 1 1.5}"),
       "key index_2: point 2 does not increase"},
      {edit(setup, "{0.0175 0.02975 0.042 0.067 0.092}", "{0.0175 0.02975 0.042 0.067}"),
       "key values row 2: holds 4 values, index_2 holds 5"},
      {edit(setup, "{0.0175 0.02975 0.042 0.067 0.092}", "{0.0175 0.02975 O.042 0.067 0.092}"),
       "key values row 2: 'O.042' is not a number"},
      {edit(setup, "    {-0.0724 -0.0577 -0.043 -0.013 0.017}\n", ""), "key values: holds 5 rows, index_1 holds 6"},
      {edit(setup, "0.37001 0.40001", "-0.37001 0.40001"),
       "key reference value 2 (0.5 ns): -0.37001 ns is not a positive clock-to-Q"},
      {edit(setup, "0.37001 0.40001", "0.40001"), "key reference: holds 5 values, index_1 holds 6"},
      {edit(setup, "missed 0", "missed 2"), "key refinement missed: '2' is not 0 or 1"},
      {edit(setup, "missed 0 error_ps {} at {}", "missed 1 error_ps 4.1 at {}"),
       "key refinement at: needs a related and a constrained transition"},
      {edit(setup, "added_1 {0.75}", "added_1 {0.7}"), "key refinement added_1: point 0.7 is not on index_1"},
      {edit(setup, "bound_ps 2 ", ""), "key refinement bound_ps is missing"},
      {edit(hold, "unseen {", "unseen {{"), "not a well-formed Tcl dict"},
      {edit(width, "low {0.1504", "low {0"), "key low value 0 (0.01 ns): 0 ns is not a positive pulse width"},
      {edit(width, "high {0.2105 ", "high {"), "key high: holds 4 values, index_1 holds 5"},
      {edit(width, "timing_type min_pulse_width", "timing_type minimum_period"),
       "key timing_type: 'minimum_period' is not min_pulse_width"},
      {edit(width, "reference {", "references {"), "key reference is missing"},
  };
  for (const Case &item : cases) {
    std::string message = error_of([&] { parse_results({item.text}); });
    EXPECT_NE(message.find(item.text.source), std::string::npos) << message;
    EXPECT_NE(message.find(item.message), std::string::npos) << message;
  }
}

TEST(LibertyWriter, ConstraintResultsAgainstTheCell) {
  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  const size_t setup = text_of_kind("setup_fall.tcl");
  auto message_of = [&](std::vector<ResultText> changed) {
    LibertyCell input = dfxtp_4_input();
    input.results = parse_results(changed);
    return error_of([&] { render_liberty(input); });
  };

  // Two results for one table, named both
  std::vector<ResultText> duplicate = texts;
  duplicate.push_back({"second copy", texts[setup].text});
  std::string message = message_of(duplicate);
  EXPECT_NE(message.find("dfxtp_4: arc CLK to D setup_rising edge fall has 2 setup_fall results, needs exactly one (" +
                         texts[setup].source + ", second copy)"),
            std::string::npos)
      << message;

  // A table with no result
  std::vector<ResultText> missing = texts;
  missing.erase(missing.begin() + setup);
  message = message_of(missing);
  EXPECT_NE(message.find("dfxtp_4: arc CLK to D setup_rising edge fall has 0 setup_fall results, needs exactly one"),
            std::string::npos)
      << message;

  // Another corner, netlist or cell in one result
  for (const auto &[from, to, key] : {std::tuple<std::string, std::string, std::string>{"corner tt", "corner ss", "corner"},
                                      {"netlist extracted", "netlist plain", "netlist"},
                                      {"cell dfxtp_4", "cell dfxtp_1", "cell"}}) {
    std::vector<ResultText> changed = texts;
    changed[setup].text = replaced(changed[setup].text, from, to);
    message = message_of(changed);
    EXPECT_NE(message.find(texts[setup].source + ": key " + key + ": '"), std::string::npos) << message;
  }

  // A result with no arc, and a pulse width of another pin
  std::vector<ResultText> stray = texts;
  stray[setup].text = replaced(stray[setup].text, "related CLK", "related D");
  message = message_of(stray);
  EXPECT_NE(message.find("arc CLK to D setup_rising edge fall has 0 setup_fall results"), std::string::npos) << message;
  stray = texts;
  stray.push_back({"stray width", replaced(texts[text_of_kind("min_pulse_width.tcl")].text, "pin CLK", "pin D")});
  message = message_of(stray);
  EXPECT_NE(message.find("stray width: arc CLK to D is not a min_pulse_width arc of"), std::string::npos) << message;
}

TEST(LibertyWriter, ConstraintArcDefinitions) {
  std::string text = text_of(kRoot + "/cells/dfxtp_4.tcl");
  std::string dict = text.substr(text.find('{') + 1);
  dict = dict.substr(0, dict.rfind('}'));
  CellDefinition cell = parse_cell_definition(dict, "copy");
  ASSERT_EQ(cell.arcs.size(), 4u);
  EXPECT_EQ(cell.arcs[1].kind, "setup");
  EXPECT_EQ(cell.arcs[1].timing_sense, "");
  EXPECT_EQ(cell.arcs[3].pin, "CLK");

  struct Case {
    std::string from;
    std::string to;
    std::string message;
  };
  const std::vector<Case> cases = {
      {"timing_type setup_rising}", "timing_type setup_rising timing_sense non_unate}",
       "copy: key arcs 1 timing_sense: a setup arc has none"},
      {"{kind hold related", "{kind holding related", "copy: key arcs 2 kind: 'holding' is not one of"},
      {"timing_type hold_rising}", "timing_type setup_rising}", "copy: key arcs 2 timing_type: 'setup_rising' is not a "
                                                               "timing type of a hold arc"},
      {" timing_sense non_unate}", "}", "copy: key arcs 0 timing_sense is missing"},
      {"related CLK pin CLK", "related CLK pin Q", "copy: key arcs 3 pin: Q is not an input"},
  };
  for (const Case &item : cases)
    EXPECT_NE(error_of([&] { parse_cell_definition(replaced(dict, item.from, item.to), "copy"); }).find(item.message),
              std::string::npos)
        << item.message;
}

// ----------------------------------------------------------------------------
// Pulse-width tables left out
// ----------------------------------------------------------------------------
namespace {

PulseWidthRecord &pulse_of(LibertyCell &input) { return input.results.pulse_widths.at(0); }

// The min_pulse_width group of CLK, or none
const LibertyGroup *pulse_group(const LibertyFile &file) {
  for (const LibertyGroup *timing : pin_group(file, "sky130_fd_sc_hd__dfxtp_4", "CLK").groups_of("timing"))
    if (timing->attribute("timing_type")->values.at(0) == "min_pulse_width") return timing;
  return nullptr;
}

}  // namespace

TEST(LibertyWriter, PulseUnseenBoundJustPastBothWays) {
  // At 0.1 ns the table's high pulse is 0.215 ns; the bound is 5% of the
  // simulated width, so its edges are +10.238 ps and -11.316 ps
  struct Case {
    double error_ps;
    bool kept;
  };
  for (const Case &item : {Case{10.23, true}, Case{10.24, false}, Case{-11.31, true}, Case{-11.32, false}}) {
    LibertyCell input = dfxtp_4_input();
    PulseWidthRecord &record = pulse_of(input);
    PulseUnseenWidths &point = record.unseen.at(2);
    ASSERT_EQ(point.slew, 0.1);
    point.high = 0.215 - item.error_ps * 1e-3;

    LibertyText written = render_liberty(input);
    LibertyFile file = parse_liberty(written.text, "pulse case", LibertyReadOptions{});
    const LibertyGroup *group = pulse_group(file);
    ASSERT_NE(group, nullptr);
    EXPECT_EQ(group->groups_of("rise_constraint").size(), item.kept ? 1u : 0u) << item.error_ps;
    EXPECT_EQ(group->groups_of("fall_constraint").size(), 1u) << item.error_ps;
    if (item.kept) {
      EXPECT_TRUE(written.left_out.empty()) << item.error_ps;
      continue;
    }
    ASSERT_EQ(written.left_out.size(), 1u);
    char error[120];
    std::snprintf(error, sizeof error, "unseen point error %.4g ps at 0.1 ns (bound %.4g ps)", item.error_ps,
                  0.05 * (215 - item.error_ps));
    const std::string line =
        "dfxtp_4 tt_025C_1v80: arc CLK to CLK min_pulse_width rise_constraint left out, " + std::string(error);
    EXPECT_EQ(written.left_out[0], line);
    EXPECT_EQ(written.left_out_keys.at(0), "dfxtp_4/CLK/min_pulse_width/rise_constraint");
    EXPECT_NE(written.text.find("Left out: " + line), std::string::npos);
  }
}

TEST(LibertyWriter, PulseTwoPicosecondFloorAndTheIdealClock) {
  // Widths of 30 ps have a bound of 2 ps; at the ideal clock the table is
  // looked up below its first row
  LibertyCell input = dfxtp_4_input();
  PulseWidthRecord &record = pulse_of(input);
  record.low = {0.03, 0.04, 0.05, 0.07, 0.09};
  Table2D low;
  low.index1 = record.index_1;
  for (double value : record.low) low.values.push_back({value});
  for (PulseUnseenWidths &point : record.unseen) point.low = lookup(low, point.slew, 0);
  double at_ideal = lookup(low, 0, 0);
  EXPECT_NEAR(at_ideal, 0.03 - 0.01 * 0.01 / 0.245, 1e-12);

  record.unseen.at(0).low = at_ideal - 0.00199;
  EXPECT_TRUE(render_liberty(input).left_out.empty());
  record.unseen.at(0).low = at_ideal + 0.00201;
  LibertyText written = render_liberty(input);
  ASSERT_EQ(written.left_out.size(), 1u);
  EXPECT_EQ(written.left_out[0], "dfxtp_4 tt_025C_1v80: arc CLK to CLK min_pulse_width fall_constraint left out, "
                                 "unseen point error -2.01 ps at the ideal clock (bound 2 ps)");
}

TEST(LibertyWriter, PulseUnseenWorstByItsBoundInBothOrders) {
  LibertyCell input = dfxtp_4_input();
  PulseWidthRecord &record = pulse_of(input);
  record.low = {0.03, 0.032, 0.05, 0.07, 0.28};
  Table2D low;
  low.index1 = record.index_1;
  for (double value : record.low) low.values.push_back({value});
  for (PulseUnseenWidths &point : record.unseen) point.low = lookup(low, point.slew, 0);
  const std::vector<PulseUnseenWidths> exact = record.unseen;

  // Unequal errors on the 2 ps floor at 0.005 and 0.1 ns, in both orders
  for (const auto &[first, second] : {std::pair{0.003, -0.0025}, std::pair{-0.0025, 0.003}}) {
    record.unseen = exact;
    record.unseen.at(1).low -= first;
    record.unseen.at(2).low -= second;
    PulseUnseenWorst worst = pulse_unseen_worst(record, false);
    EXPECT_EQ(worst.slew, first > 0 ? 0.005 : 0.1);
    EXPECT_NEAR(worst.error, 0.003, 1e-12);
    EXPECT_DOUBLE_EQ(worst.bound, 0.002);
  }

  // 3 ps over a 2 ps bound is worse than -9 ps over about 11 ps at 1.35 ns
  record.unseen = exact;
  record.unseen.at(1).low -= 0.003;
  record.unseen.at(6).low += 0.009;
  PulseUnseenWorst worst = pulse_unseen_worst(record, false);
  EXPECT_EQ(worst.slew, 0.005);
  EXPECT_NEAR(worst.ratio, 1.5, 1e-9);

  record.unseen.clear();
  EXPECT_NE(error_of([&] { pulse_unseen_worst(record, true); }).find("no unseen point"), std::string::npos);
}

TEST(LibertyWriter, PulseRefinementMissLeavesItsTableOut) {
  std::vector<ResultText> texts = tt_texts("dfxtp_4");
  ResultText &width = texts[text_of_kind("min_pulse_width.tcl")];
  width.text = replaced(width.text, "misses {} worst {high {error_ps 0.2 bound_ps 5.1 at 0.1325}",
                        "misses {low} worst {high {error_ps 0.2 bound_ps 5.1 at 0.1325}");
  width.text = replaced(width.text, "low {error_ps 0.1 bound_ps 3.7 at 0.1325}",
                        "low {error_ps 4.2 bound_ps 3.7 at 0}");
  LibertyCell input = dfxtp_4_input();
  input.results = parse_results(texts);
  LibertyText written = render_liberty(input);
  ASSERT_EQ(written.left_out.size(), 1u);
  EXPECT_EQ(written.left_out[0], "dfxtp_4 tt_025C_1v80: arc CLK to CLK min_pulse_width fall_constraint left out, "
                                 "refinement error 4.2 ps at the ideal clock (bound 3.7 ps)");
  LibertyFile file = parse_liberty(written.text, "pulse refinement", LibertyReadOptions{});
  const LibertyGroup *group = pulse_group(file);
  ASSERT_NE(group, nullptr);
  EXPECT_EQ(group->groups_of("rise_constraint").size(), 1u);
  EXPECT_TRUE(group->groups_of("fall_constraint").empty());
}

TEST(LibertyWriter, PulseGroupWithBothTablesOutIsNotWritten) {
  LibertyCell input = dfxtp_4_input();
  PulseWidthRecord &record = pulse_of(input);
  record.unseen.at(3).high += 0.02;
  record.unseen.at(3).low -= 0.02;
  LibertyText written = render_liberty(input);
  EXPECT_EQ(written.left_out.size(), 2u);
  LibertyFile file = parse_liberty(written.text, "both pulses out", LibertyReadOptions{});
  EXPECT_EQ(pulse_group(file), nullptr);
  EXPECT_EQ(file.library.group("lu_table_template", "sneakpulse_pulse_5"), nullptr);
  EXPECT_EQ(pin_group(file, "sky130_fd_sc_hd__dfxtp_4", "D").groups_of("timing").size(), 2u);
}

TEST(LibertyWriter, GarbledPulseResultsFailNamingFileAndKey) {
  const ResultText width = tt_texts("dfxtp_4")[text_of_kind("min_pulse_width.tcl")];
  const std::vector<Case> cases = {
      {edit(width, "misses {}", "misses {middle}"), "key refinement misses: middle is not high or low"},
      {edit(width, "misses {}", "misses {high high}"), "key refinement misses: high is listed twice"},
      {edit(edit(width, "misses {}", "misses {high}"), "worst {high {error_ps 0.2 bound_ps 5.1 at 0.1325} ", "worst {"),
       "key refinement worst high is missing"},
      {edit(width, "added {}", "added {0.3}"), "key refinement added: point 0.3 is not on index_1"},
      {edit(width, "bound_pct 2.5", "bound_pct 0"), "the bound is not positive"},
      {edit(width, "ideal_ramp_ps 1", "ideal_ramp_ps 2"), "key ideal_ramp_ps: 2 ps is not the 1 ps ramp"},
      {edit(width, "ideal_ramp_ps 1\n", ""), "key ideal_ramp_ps is missing"},
      {edit(width, "    {0.1 0.2147 0.1537}\n", ""), "key unseen: holds 6 points, the grid has 7"},
      {edit(width, "{0.1 0.2147 0.1537}", "{0.11 0.2147 0.1537}"),
       "key unseen point 2: 0.11 ns is not the grid's unseen slew 0.1 ns"},
      {edit(width, "{0.1 0.2147 0.1537}", "{0.1 0.2147}"), "key unseen point 2: holds 2 values, needs slew, high and low"},
      {edit(width, "{0.1 0.2147 0.1537}", "{0.1 0.2147 -0.1537}"),
       "key unseen point 2 low: -0.1537 ns is not a positive pulse width"},
      {edit(width, "{0.1 0.2147 0.1537}", "{0.1 0.2l47 0.1537}"), "key unseen point 2: '0.2l47' is not a number"},
      {edit(width, "reference {0.301 ", "reference {-0.301 "),
       "key reference value 0 (0.01 ns): -0.301 ns is not a positive clock-to-Q"},
      // 0.1 ns made an index point, with the unseen slews of that grid
      {edit(edit(edit(width, "index_1 {0.01 0.255 ", "index_1 {0.01 0.1 "),
                 "    {0.1 0.2147 0.1537}\n    {0.1815 0.218775 0.15696}\n",
                 "    {0.073 0.2147 0.1537}\n    {0.1 0.2147 0.1537}\n"),
            "{0.4265 ", "{0.38 "),
       "key unseen point 3: 0.1 ns lies on index_1, so it is not unseen"},
  };
  for (const Case &item : cases) {
    std::string message = error_of([&] { parse_results({item.text}); });
    EXPECT_NE(message.find(item.text.source), std::string::npos) << message;
    EXPECT_NE(message.find(item.message), std::string::npos) << item.message << " | " << message;
  }
}
