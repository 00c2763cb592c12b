// ----------------------------------------------------------------------------
// liberty_reader_test.cpp  Liberty reader and kit header
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <chrono>
#include <functional>
#include <string>

#include "common/error.h"
#include "kit_paths.h"
#include "liberty/kit_header.h"
#include "liberty/liberty_parser.h"
#include "liberty/liberty_table.h"

using namespace sneakpulse;

namespace {

std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  ADD_FAILURE() << "no error was thrown";
  return "";
}

#define EXPECT_HAS(text, part) \
  EXPECT_NE(std::string(text).find(part), std::string::npos) << "in: " << (text)

size_t count_values(const LibertyGroup &group) {
  size_t count = 0;
  for (const LibertyAttribute &attribute : group.attributes)
    if (attribute.name == "values") ++count;
  for (const LibertyGroup &child : group.groups) count += count_values(child);
  return count;
}

const KitTimingGroup &find_group(const std::vector<KitTimingGroup> &groups,
                                 const std::string &pin, const std::string &type) {
  for (const KitTimingGroup &group : groups)
    if (group.pin == pin && group.timing_type == type) return group;
  throw Error("no " + pin + " " + type + " group");
}

const char *const syntax_case = R"(/* banner
   over two lines */
library (demo) {
  define (my_attribute, cell, float);   // user attribute
  time_unit : "1ns" ;
  nom_voltage : 1.8
  capacitive_load_unit (1, pf);
  cell ("a") {
    area : 2.5;
    pin (Y) { function : A & B; }
    values ("1, 2", \
            "3, 4");
    pin (Z) { direction : "output"; }
  }
}
)";

}  // namespace

// ----------------------------------------------------------------------------
// Syntax
// ----------------------------------------------------------------------------
TEST(LibertyParser, ReadsGroupsAttributesAndContinuations) {
  LibertyFile file = parse_liberty(syntax_case, "case.lib", LibertyReadOptions{});
  const LibertyGroup &library = file.library;
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "demo");
  EXPECT_EQ(library.line, 3);

  const LibertyAttribute *define = library.attribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values, (std::vector<std::string>{"my_attribute", "cell", "float"}));
  EXPECT_EQ(library.attribute("time_unit")->values.front(), "1ns");
  EXPECT_FALSE(library.attribute("time_unit")->complex);
  EXPECT_EQ(library.attribute("nom_voltage")->values.front(), "1.8");
  EXPECT_EQ(library.attribute("capacitive_load_unit")->values,
            (std::vector<std::string>{"1", "pf"}));

  const LibertyGroup *cell = library.group("cell", "a");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 8);
  EXPECT_EQ(cell->group("pin", "Y")->attribute("function")->values.front(), "A & B");
  const LibertyAttribute *values = cell->attribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values, (std::vector<std::string>{"1, 2", "3, 4"}));
  EXPECT_EQ(cell->group("pin", "Z")->line, 13);
}

TEST(LibertyParser, DropsValuesAndKeepsLineNumbers) {
  LibertyReadOptions options;
  options.drop_values = true;
  LibertyFile file = parse_liberty(syntax_case, "case.lib", options);
  const LibertyGroup *cell = file.library.group("cell", "a");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->attribute("values"), nullptr);
  EXPECT_EQ(cell->attribute("area")->values.front(), "2.5");
  EXPECT_EQ(cell->group("pin", "Z")->line, 13);
}

TEST(LibertyParser, SyntaxErrorsNameFileAndLine) {
  LibertyReadOptions keep;
  LibertyReadOptions drop;
  drop.drop_values = true;
  auto parse = [](const char *text, const LibertyReadOptions &options) {
    return [=] { parse_liberty(text, "case.lib", options); };
  };

  std::string open_group = error_of(parse("library (x) {\n  a : 1;\n", keep));
  EXPECT_HAS(open_group, "case.lib:1:");
  EXPECT_HAS(open_group, "not closed");
  EXPECT_HAS(error_of(parse("library (x) {\n  a : 1 b : 2;\n}\n", keep)), "case.lib:2:");
  EXPECT_HAS(error_of(parse("library (x) {\n  a : \"open;\n}\n", keep)), "case.lib:2: unterminated string");
  EXPECT_HAS(error_of(parse("library (x) {\n  /* open\n}\n", keep)), "case.lib:2: unterminated comment");
  EXPECT_HAS(error_of(parse("library (x) {\n\n  values (\"1, 2\"\n}\n", drop)), "case.lib:3: values()");
  EXPECT_HAS(error_of(parse("library (x) {\n  a (1 2);\n}\n", keep)), "case.lib:2:");
  EXPECT_HAS(error_of(parse("library (x) {\n}\n}\n", keep)), "case.lib:3:");
  EXPECT_HAS(error_of(parse("", keep)), "case.lib:1:");
}

TEST(LibertyParser, NumbersAreStrict) {
  LibertyFile file = parse_liberty(
      "library (x) {\n  good : 1e-3;\n  bad : 1.0x;\n  list (\" 0.5 ,2\");\n}\n", "case.lib",
      LibertyReadOptions{});
  const LibertyGroup &library = file.library;
  EXPECT_DOUBLE_EQ(liberty_number(file, *library.attribute("good")), 1e-3);

  std::string garbled = error_of([&] { liberty_number(file, *library.attribute("bad")); });
  EXPECT_HAS(garbled, "case.lib:3:");
  EXPECT_HAS(garbled, "bad");
  EXPECT_HAS(garbled, "1.0x");

  const LibertyAttribute &list = *library.attribute("list");
  EXPECT_EQ(liberty_number_list(file, list, list.values.front()), (std::vector<double>{0.5, 2}));
  EXPECT_TRUE(liberty_number_list(file, list, " ").empty());
  EXPECT_HAS(error_of([&] { liberty_number_list(file, list, "0.1, , 0.3"); }), "case.lib:4: list");
  EXPECT_HAS(error_of([&] { liberty_number_list(file, list, "0.1, 0.2,"); }), "case.lib:4: list");
  EXPECT_HAS(error_of([&] { liberty_number_list(file, list, "0.1 0.2"); }), "'0.1 0.2'");
}

// ----------------------------------------------------------------------------
// Whole kit file
// ----------------------------------------------------------------------------
TEST(LibertyParser, ReadsKitFileQuicklyWithoutValues) {
  LibertyReadOptions options;
  options.drop_values = true;
  auto start = std::chrono::steady_clock::now();
  LibertyFile file = read_liberty(hd_tt_lib(), options);
  double seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  EXPECT_LT(seconds, 2.0);
  EXPECT_NE(file.library.group("cell", "sky130_fd_sc_hd__dfxtp_4"), nullptr);
  EXPECT_EQ(count_values(file.library), 0u);
}

TEST(LibertyTable, ReadsOwnTableWithValues) {
  Table2D table = read_liberty_table(liberty_case("lookup_cell.lib"), "lookup_buf", "Y", "A",
                                     "combinational", "cell_rise");
  EXPECT_EQ(table.index1, (std::vector<double>{0.05, 0.2, 0.8}));
  EXPECT_EQ(table.index2, (std::vector<double>{0.005, 0.02, 0.08}));
  ASSERT_EQ(table.values.size(), 3u);
  EXPECT_EQ(table.values[0], (std::vector<double>{0.100, 0.140, 0.260}));
  EXPECT_EQ(table.values[2], (std::vector<double>{0.250, 0.310, 0.480}));

  std::string path = liberty_case("lookup_cell.lib");
  std::string wrong_type = error_of([&] {
    read_liberty_table(path, "lookup_buf", "Y", "A", "rising_edge", "cell_rise");
  });
  EXPECT_HAS(wrong_type, path);
  EXPECT_HAS(wrong_type, "rising_edge");
  EXPECT_HAS(error_of([&] {
               read_liberty_table(path, "lookup_buf", "Y", "A", "combinational", "cell_out");
             }),
             "no cell_out table");
  EXPECT_HAS(error_of([&] {
               read_liberty_table(path, "nokit_buf", "Y", "A", "combinational", "cell_rise");
             }),
             "nokit_buf");
}

TEST(LibertyTable, TemplateSuppliesMissingIndex) {
  std::vector<KitTimingGroup> groups =
      read_kit_timing_groups(liberty_case("kit_header.lib"), "case_dff");
  ASSERT_EQ(groups.size(), 1u);
  const KitTimingGroup &setup = groups.front();
  EXPECT_EQ(setup.pin, "D");
  EXPECT_EQ(setup.related_pin, "CLK");
  EXPECT_EQ(setup.timing_type, "setup_rising");
  EXPECT_EQ(setup.timing_sense, "");
  EXPECT_DOUBLE_EQ(setup.violation_delay_degrade_pct, 10.0);
  EXPECT_EQ(setup.index_1.at("fall_constraint"), (std::vector<double>{1, 2, 3}));
  EXPECT_EQ(setup.index_2.at("fall_constraint"), (std::vector<double>{1, 2, 3}));
  EXPECT_EQ(setup.index_1.at("rise_constraint"), (std::vector<double>{0.01, 0.5, 1.5}));
  EXPECT_EQ(setup.index_2.at("rise_constraint"), (std::vector<double>{0.02, 0.6, 1.4}));
}

// ----------------------------------------------------------------------------
// Kit header
// ----------------------------------------------------------------------------
TEST(KitHeader, HdTypicalHeader) {
  KitHeader header = read_kit_header(hd_tt_lib());
  EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");

  const Thresholds &thresholds = header.thresholds;
  EXPECT_EQ(thresholds.input_rise_pct, 50.0);
  EXPECT_EQ(thresholds.input_fall_pct, 50.0);
  EXPECT_EQ(thresholds.output_rise_pct, 50.0);
  EXPECT_EQ(thresholds.output_fall_pct, 50.0);
  EXPECT_EQ(thresholds.slew_lower_rise_pct, 20.0);
  EXPECT_EQ(thresholds.slew_lower_fall_pct, 20.0);
  EXPECT_EQ(thresholds.slew_upper_rise_pct, 80.0);
  EXPECT_EQ(thresholds.slew_upper_fall_pct, 80.0);
  EXPECT_EQ(thresholds.slew_derate, 1.0);

  EXPECT_EQ(header.units.time, "1ns");
  EXPECT_EQ(header.units.voltage, "1V");
  EXPECT_EQ(header.units.current, "1mA");
  EXPECT_EQ(header.units.pulling_resistance, "1kohm");
  EXPECT_EQ(header.units.leakage_power, "1nW");
  EXPECT_EQ(header.units.capacitive_load_scale, 1.0);
  EXPECT_EQ(header.units.capacitive_load_unit, "pf");

  EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");
  EXPECT_EQ(header.operating_conditions.name, "tt_025C_1v80");
  EXPECT_EQ(header.operating_conditions.process, 1.0);
  EXPECT_EQ(header.operating_conditions.voltage, 1.8);
  EXPECT_EQ(header.operating_conditions.temperature, 25.0);
  EXPECT_EQ(header.operating_conditions.tree_type, "balanced_tree");

  std::vector<std::pair<std::string, double>> supplies = {
      {"VSS", 0.0}, {"KAPWR", 1.8}, {"LOWLVPWR", 1.8}, {"VGND", 0.0},
      {"VNB", 0.0}, {"VPB", 1.8},   {"VPWR", 1.8},     {"VPWRIN", 1.8}};
  EXPECT_EQ(header.voltage_map, supplies);

  EXPECT_EQ(header.nom_process, 1.0);
  EXPECT_EQ(header.nom_voltage, 1.8);
  EXPECT_EQ(header.nom_temperature, 25.0);
  EXPECT_EQ(header.default_max_transition, 1.5);
}

TEST(KitHeader, Dfxtp4TimingGroups) {
  std::vector<KitTimingGroup> groups =
      read_kit_timing_groups(hd_tt_lib(), "sky130_fd_sc_hd__dfxtp_4");
  ASSERT_EQ(groups.size(), 4u);

  const std::vector<double> slews = {0.01, 0.0230506, 0.0531329, 0.122474,
                                     0.282311, 0.650743, 1.5};
  const std::vector<double> loads = {0.0005, 0.00160479, 0.00515068, 0.0165315,
                                     0.053059, 0.170297, 0.54658};
  const std::vector<double> constraint = {0.01, 0.5, 1.5};

  const KitTimingGroup &clock_to_q = find_group(groups, "Q", "rising_edge");
  EXPECT_EQ(clock_to_q.related_pin, "CLK");
  EXPECT_EQ(clock_to_q.timing_sense, "non_unate");
  EXPECT_EQ(clock_to_q.violation_delay_degrade_pct, -1);
  EXPECT_EQ(clock_to_q.index_1.size(), 4u);
  for (const char *table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    EXPECT_EQ(clock_to_q.index_1.at(table), slews) << table;
    EXPECT_EQ(clock_to_q.index_2.at(table), loads) << table;
  }

  for (const char *type : {"setup_rising", "hold_rising"}) {
    const KitTimingGroup &check = find_group(groups, "D", type);
    EXPECT_EQ(check.related_pin, "CLK");
    EXPECT_EQ(check.violation_delay_degrade_pct, 10.0) << type;
    EXPECT_EQ(check.index_1.size(), 2u);
    for (const char *table : {"rise_constraint", "fall_constraint"}) {
      EXPECT_EQ(check.index_1.at(table), constraint) << type << " " << table;
      EXPECT_EQ(check.index_2.at(table), constraint) << type << " " << table;
    }
  }

  const KitTimingGroup &pulse = find_group(groups, "CLK", "min_pulse_width");
  EXPECT_EQ(pulse.related_pin, "CLK");
  EXPECT_EQ(pulse.violation_delay_degrade_pct, 10.0);
  EXPECT_EQ(pulse.index_1.at("rise_constraint"), constraint);
  EXPECT_EQ(pulse.index_1.at("fall_constraint"), constraint);
  EXPECT_TRUE(pulse.index_2.empty());
}

TEST(KitHeader, SmallHeaderCase) {
  KitHeader header = read_kit_header(liberty_case("kit_header.lib"));
  EXPECT_EQ(header.library_name, "kit_header_case");
  EXPECT_EQ(header.thresholds.slew_upper_rise_pct, 80.0);
  std::vector<std::pair<std::string, double>> supplies = {{"VPWR", 1.8}, {"VGND", 0.0}};
  EXPECT_EQ(header.voltage_map, supplies);
}

// ----------------------------------------------------------------------------
// Ramp full swing
// ----------------------------------------------------------------------------
TEST(RampFullSwing, HdHeaderDerateOne) {
  Thresholds thresholds = read_kit_header(hd_tt_lib()).thresholds;
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.01, true), 0.01 / 0.6);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.01, false), 0.01 / 0.6);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 1.5, true), 2.5);
}

// hdll tt: slew thresholds 20 and 80% on both edges, slew_derate_from_library
// 0.75, so a 0.01 ns slew is a ramp of 0.01 x 0.75 / 0.6 = 0.0125 ns
TEST(RampFullSwing, HdllHeaderDerateThreeQuarters) {
  Thresholds thresholds = read_kit_header(hdll_tt_lib()).thresholds;
  EXPECT_EQ(thresholds.slew_derate, 0.75);
  EXPECT_EQ(thresholds.slew_lower_rise_pct, 20.0);
  EXPECT_EQ(thresholds.slew_upper_rise_pct, 80.0);
  EXPECT_EQ(thresholds.slew_lower_fall_pct, 20.0);
  EXPECT_EQ(thresholds.slew_upper_fall_pct, 80.0);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.01, true), 0.0125);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.01, false), 0.0125);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 1.5, false), 1.875);
}

TEST(RampFullSwing, TakesThresholdsOfItsOwnEdge) {
  Thresholds thresholds;
  thresholds.slew_derate = 1.0;
  thresholds.slew_lower_rise_pct = 10;
  thresholds.slew_upper_rise_pct = 90;
  thresholds.slew_lower_fall_pct = 30;
  thresholds.slew_upper_fall_pct = 70;
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.02, true), 0.025);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.02, false), 0.05);

  std::swap(thresholds.slew_lower_rise_pct, thresholds.slew_lower_fall_pct);
  std::swap(thresholds.slew_upper_rise_pct, thresholds.slew_upper_fall_pct);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.02, true), 0.05);
  EXPECT_DOUBLE_EQ(ramp_full_swing(thresholds, 0.02, false), 0.025);
}

TEST(RampFullSwing, RejectsThresholdsWithoutASpan) {
  Thresholds thresholds;
  thresholds.slew_derate = 1.0;
  thresholds.slew_lower_rise_pct = thresholds.slew_lower_fall_pct = 20;
  thresholds.slew_upper_rise_pct = thresholds.slew_upper_fall_pct = 20.001;
  EXPECT_NEAR(ramp_full_swing(thresholds, 1e-5, true), 1.0, 1e-9);

  thresholds.slew_upper_rise_pct = 20;
  EXPECT_HAS(error_of([&] { ramp_full_swing(thresholds, 0.01, true); }), "slew thresholds");
  thresholds.slew_upper_fall_pct = 19;
  EXPECT_HAS(error_of([&] { ramp_full_swing(thresholds, 0.01, false); }), "slew thresholds");

  thresholds.slew_upper_rise_pct = thresholds.slew_upper_fall_pct = 80;
  thresholds.slew_derate = 0;
  EXPECT_HAS(error_of([&] { ramp_full_swing(thresholds, 0.01, true); }), "slew_derate");
  thresholds.slew_derate = 1.0;
  EXPECT_EQ(ramp_full_swing(thresholds, 0.0, true), 0.0);
  EXPECT_HAS(error_of([&] { ramp_full_swing(thresholds, -0.001, true); }), "slew");
}

// ----------------------------------------------------------------------------
// Failures
// ----------------------------------------------------------------------------
TEST(KitHeader, MissingFile) {
  std::string path = liberty_case("no_such_header.lib");
  std::string message = error_of([&] { read_kit_header(path); });
  EXPECT_HAS(message, path);
  EXPECT_HAS(message, "cannot read");
}

TEST(KitHeader, MissingThreshold) {
  std::string path = liberty_case("kit_header_no_upper_rise.lib");
  std::string message = error_of([&] { read_kit_header(path); });
  EXPECT_HAS(message, path);
  EXPECT_HAS(message, "slew_upper_threshold_pct_rise");
}

TEST(KitHeader, GarbledDerate) {
  std::string path = liberty_case("kit_header_garbled_derate.lib");
  std::string message = error_of([&] { read_kit_header(path); });
  EXPECT_HAS(message, path + ":40:");
  EXPECT_HAS(message, "slew_derate_from_library");
  EXPECT_HAS(message, "1.0x");
}

TEST(KitHeader, GarbledDegradeInTimingGroup) {
  std::string path = liberty_case("kit_header_garbled_degrade.lib");
  std::string message = error_of([&] { read_kit_timing_groups(path, "case_dff"); });
  EXPECT_HAS(message, path);
  EXPECT_HAS(message, "violation_delay_degrade_pct");
  EXPECT_HAS(message, "10.0.0");
}

TEST(KitHeader, UnknownCell) {
  std::string message =
      error_of([&] { read_kit_timing_groups(hd_tt_lib(), "sky130_fd_sc_hd__dfxtp_9"); });
  EXPECT_HAS(message, hd_tt_lib());
  EXPECT_HAS(message, "sky130_fd_sc_hd__dfxtp_9");
}
