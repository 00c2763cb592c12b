// ----------------------------------------------------------------------------
// liberty_writer_test.cpp  Liberty writer against hand-made results
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <functional>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "kit_paths.h"
#include "liberty/kit_header.h"
#include "liberty/liberty_parser.h"
#include "liberty/liberty_table.h"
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

LibertyCell dfxtp_4_input() {
  LibertyCell input;
  input.header = tt_header();
  input.conditions = "tt_025C_1v80";
  input.cell = read_cell_definition(kRoot + "/cells/dfxtp_4.tcl");
  input.results = parse_results({read_result_text(tt_results("dfxtp_4", "clock_to_q.tcl")),
                                 read_result_text(tt_results("dfxtp_4", "pin_capacitance.tcl"))});
  input.area = read_lef_area(kit_lef(), input.cell.kit_cell);
  return input;
}

std::vector<ResultText> dfxbp_texts() {
  return {read_result_text(kCases + "/dfxbp_1/clock_to_q_Q.tcl"),
          read_result_text(kCases + "/dfxbp_1/clock_to_q_Q_N.tcl"),
          read_result_text(kCases + "/dfxbp_1/pin_capacitance.tcl")};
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
  EXPECT_EQ(number_of(file, clk, "max_transition"), 1.2);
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
  LibertyText written = render_liberty(dfxbp_input(dfxbp_texts()));
  LibertyFile file = parse_liberty(written.text, "dfxbp_1 text", LibertyReadOptions{});
  const LibertyGroup &library = file.library;
  KitHeader header = ff_header();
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
  EXPECT_EQ(library.groups_of("lu_table_template").size(), 1u);  // Q_N's 4x3 is left out
  int maps = 0;
  for (const LibertyAttribute &attribute : library.attributes) maps += attribute.name == "voltage_map";
  EXPECT_EQ(maps, 4);
}

TEST(LibertyWriter, PrintsNineSignificantDigits) {
  std::vector<ResultText> texts = {read_result_text(tt_results("dfxtp_4", "clock_to_q.tcl")),
                                   read_result_text(tt_results("dfxtp_4", "pin_capacitance.tcl"))};
  texts[0].text = replaced(texts[0].text, "{0.2811 0.3054", "{0.281123456 0.3054");
  LibertyCell input = dfxtp_4_input();
  input.results = parse_results(texts);
  std::string text = render_liberty(input).text;
  EXPECT_NE(text.find("\"0.281123456, 0.3054"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Greatest values, in both orders
// ----------------------------------------------------------------------------
TEST(LibertyWriter, LeftOutArcIsAbsentAndReported) {
  LibertyText written = render_liberty(dfxbp_input(dfxbp_texts()));
  ASSERT_EQ(written.left_out.size(), 1u);
  EXPECT_NE(written.left_out[0].find("CLK to Q_N"), std::string::npos) << written.left_out[0];
  EXPECT_NE(written.left_out[0].find("fall_transition error 9.75 ps (8.6%)"), std::string::npos)
      << written.left_out[0];

  LibertyFile file = parse_liberty(written.text, "dfxbp_1 text", LibertyReadOptions{});
  const LibertyGroup &q_n = pin_group(file, "sky130_fd_sc_hd__dfxbp_1", "Q_N");
  EXPECT_TRUE(q_n.groups_of("timing").empty());
  EXPECT_EQ(q_n.attribute("max_transition"), nullptr);
  const LibertyGroup &q = pin_group(file, "sky130_fd_sc_hd__dfxbp_1", "Q");
  EXPECT_EQ(q.groups_of("timing").size(), 1u);
  EXPECT_EQ(number_of(file, q, "max_transition"), 1.6248);  // from fall_transition
  EXPECT_EQ(number_of(file, q, "max_capacitance"), 0.35);
  // Q_N's slews reach 1.6 ns, but its arc is not written
  EXPECT_EQ(number_of(file, pin_group(file, "sky130_fd_sc_hd__dfxbp_1", "CLK"), "max_transition"), 1.1);
  EXPECT_NE(written.text.find("Left out: dfxbp_1 ff_100C_1v95: arc CLK to Q_N"), std::string::npos);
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
  input.results = parse_results(
      {read_result_text(kCases + "/missed/extracted/tt/dfxtp_4/clock_to_q.tcl"),
       read_result_text(kCases + "/missed/extracted/tt/dfxtp_4/pin_capacitance.tcl")});
  try {
    write_liberty(input, path);
    FAIL() << "a cell with every arc left out was written";
  } catch (const CellLeftOut &left_out) {
    EXPECT_EQ(left_out.cell(), "dfxtp_4");
    std::string message = left_out.what();
    EXPECT_NE(message.find("dfxtp_4 at tt_025C_1v80 is not written"), std::string::npos) << message;
    EXPECT_NE(message.find("cell_rise error 24.6 ps (7.8%) at 0.11 ns, 0.0224 pF"), std::string::npos)
        << message;
  }
  EXPECT_FALSE(std::filesystem::exists(path));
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
  std::string output;
  int status = run(std::string(SNEAKPULSE_BINARY) +
                       " flow/write_liberty.tcl -corner tt -kind extracted -cells dfxtp_4"
                       " -results tests/cases/liberty_writer/missed -out " + out,
                   output);
  EXPECT_EQ(status, 0) << output;
  EXPECT_FALSE(std::filesystem::exists(out + "/dfxtp_4.lib"));
  std::string listed = text_of(out + "/left_out.txt");
  EXPECT_EQ(listed.rfind("dfxtp_4  ", 0), 0u) << listed;
  EXPECT_NE(listed.find("cell_rise error 24.6 ps"), std::string::npos) << listed;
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
  struct Case {
    ResultText text;
    std::string message;
  };
  auto edit = [](ResultText text, const std::string &from, const std::string &to) {
    text.text = replaced(text.text, from, to);
    return text;
  };
  const std::vector<Case> cases = {
      {edit(clock_to_q, "misses {}", "misses {cell_fall}\n    worst {}"), "key refinement worst cell_fall is missing"},
      {edit(clock_to_q, "index_1 {0.02 0.3 1.2}", "index_1 {0.02 1.2 0.3}"), "key index_1: point 2 does not increase"},
      {edit(clock_to_q, "added_1 {0.3}", "added_1 {0.4}"), "key refinement added_1: point 0.4 is not on index_1"},
      {edit(clock_to_q, "{0.0287 0.0495", "{-0.0287 0.0495"), "key fall_transition row 0: value 0 is not a positive"},
      {edit(clock_to_q, "kind clock_to_q", "kind clock_to_q_slope"), "key kind: 'clock_to_q_slope' is not a result"},
      {edit(capacitance, "D {rise_capacitance 0.0016219", "D {rise_capacitanse 0.0016219"),
       "key pins D rise_capacitance is missing"},
      {edit(capacitance, "capacitance 0.0015846", "capacitance 0"), "key pins D capacitance: is not positive"},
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
  LibertyCell input = dfxbp_input(dfxbp_texts());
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
TEST(LibertyWriter, CommandReportsLeftOutArcOnStderr) {
  const std::string kit_ff = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib";
  const std::string out = kOut + "/command/dfxbp_1.lib";
  const std::string script = std::string(SNEAKPULSE_BINARY) + " tests/cases/liberty_writer/write_dfxbp.tcl " +
                             kit_ff + " " + out;
  std::string output;
  EXPECT_EQ(run(script, output), 0) << output;
  EXPECT_NE(output.find("write_liberty: dfxbp_1 ff_100C_1v95: arc CLK to Q_N rising_edge left out, "
                        "fall_transition error 9.75 ps (8.6%) at 1.13 ns, 0.0367 pF"),
            std::string::npos)
      << output;
  LibertyFile file = read_liberty(out, LibertyReadOptions{});
  EXPECT_EQ(file.library.name(), "sneakpulse_dfxbp_1_ff_100C_1v95");
  EXPECT_EQ(file.library.attribute("default_operating_conditions")->values.at(0), "ff_100C_1v95");

  // A stray option and a kit Liberty of another corner fail, and leave the
  // file of the earlier call as it was
  const std::string earlier = text_of(out);
  EXPECT_NE(run(script + " -slew 0.1", output), 0);
  EXPECT_NE(output.find("write_liberty: bad option '-slew'"), std::string::npos) << output;
  EXPECT_EQ(text_of(out), earlier);
  EXPECT_NE(run(std::string(SNEAKPULSE_BINARY) + " tests/cases/liberty_writer/write_dfxbp.tcl " + hd_tt_lib() +
                    " " + out,
                output),
            0);
  EXPECT_NE(output.find("differ from the conditions asked for, 'ff_100C_1v95'"), std::string::npos) << output;
  EXPECT_EQ(text_of(out), earlier);
}
