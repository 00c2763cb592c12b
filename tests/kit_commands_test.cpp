// ----------------------------------------------------------------------------
// kit_commands_test.cpp  Tcl commands of the kit stage
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>
#include <tcl.h>

#include <string>

#include "kit_paths.h"
#include "shell/commands.h"

namespace {

class KitCommands : public ::testing::Test {
 protected:
  void SetUp() override {
    Tcl_FindExecutable(nullptr);
    interp_ = Tcl_CreateInterp();
    ASSERT_EQ(sneakpulse::register_kit_commands(interp_), TCL_OK);
    Tcl_SetVar(interp_, "hd", hd_tt_lib().c_str(), TCL_GLOBAL_ONLY);
    Tcl_SetVar(interp_, "hdll", hdll_tt_lib().c_str(), TCL_GLOBAL_ONLY);
    Tcl_SetVar(interp_, "cases", liberty_case("").c_str(), TCL_GLOBAL_ONLY);
  }

  void TearDown() override { Tcl_DeleteInterp(interp_); }

  std::string run(const std::string &script) {
    int code = Tcl_Eval(interp_, script.c_str());
    std::string result = Tcl_GetStringResult(interp_);
    EXPECT_EQ(code, TCL_OK) << script << ": " << result;
    return result;
  }

  std::string fail(const std::string &script) {
    int code = Tcl_Eval(interp_, script.c_str());
    EXPECT_EQ(code, TCL_ERROR) << script;
    return Tcl_GetStringResult(interp_);
  }

  double number(const std::string &script) { return std::stod(run(script)); }

  Tcl_Interp *interp_ = nullptr;
};

#define EXPECT_HAS(text, part) \
  EXPECT_NE(std::string(text).find(part), std::string::npos) << "in: " << (text)

}  // namespace

TEST_F(KitCommands, ReadKitHeaderGivesDict) {
  run("set header [read_kit_header $hd]");
  EXPECT_EQ(number("dict get $header slew_lower_threshold_pct_rise"), 20.0);
  EXPECT_EQ(number("dict get $header slew_upper_threshold_pct_fall"), 80.0);
  EXPECT_EQ(number("dict get $header input_threshold_pct_fall"), 50.0);
  EXPECT_EQ(number("dict get $header slew_derate_from_library"), 1.0);
  EXPECT_EQ(run("dict get $header time_unit"), "1ns");
  EXPECT_EQ(run("dict get $header capacitive_load_unit"), "1.0 pf");
  EXPECT_EQ(run("dict get $header operating_conditions name"), "tt_025C_1v80");
  EXPECT_EQ(number("dict get $header operating_conditions voltage"), 1.8);
  EXPECT_EQ(number("dict get $header operating_conditions temperature"), 25.0);
  EXPECT_EQ(run("lindex [dict get $header voltage_map] 0"), "VSS 0.0");
  EXPECT_EQ(run("lindex [dict get $header voltage_map] end"), "VPWRIN 1.8");
  EXPECT_EQ(number("llength [dict get $header voltage_map]"), 8);
  EXPECT_EQ(number("dict get $header nom_voltage"), 1.8);
}

TEST_F(KitCommands, ReadKitTimingGroupsGivesListOfDicts) {
  run("set groups [read_kit_timing_groups $hd sky130_fd_sc_hd__dfxtp_4]");
  EXPECT_EQ(number("llength $groups"), 4);
  run("foreach group $groups { if {[dict get $group timing_type] eq {rising_edge}} "
      "{ set clock_to_q $group } }");
  EXPECT_EQ(run("dict get $clock_to_q timing_sense"), "non_unate");
  EXPECT_EQ(number("llength [dict get $clock_to_q tables cell_rise index_1]"), 7);
  EXPECT_EQ(number("lindex [dict get $clock_to_q tables cell_fall index_2] end"), 0.54658);
  EXPECT_EQ(run("dict exists $clock_to_q violation_delay_degrade_pct"), "0");
  run("foreach group $groups { if {[dict get $group timing_type] eq {setup_rising}} "
      "{ set setup $group } }");
  EXPECT_EQ(number("dict get $setup violation_delay_degrade_pct"), 10.0);
  EXPECT_EQ(run("dict get $setup tables rise_constraint index_2"), "0.01 0.5 1.5");

  std::string unknown = fail("read_kit_timing_groups $hd sky130_fd_sc_hd__dfxtp_9");
  EXPECT_HAS(unknown, hd_tt_lib());
  EXPECT_HAS(unknown, "sky130_fd_sc_hd__dfxtp_9");
}

TEST_F(KitCommands, RampFullSwingFromHeaderOrFile) {
  EXPECT_NEAR(number("ramp_full_swing -header [read_kit_header $hd] -slew 0.01 -edge rise"),
              0.01 / 0.6, 1e-12);
  EXPECT_NEAR(number("ramp_full_swing -file $hdll -slew 0.01 -edge fall"), 0.0125, 1e-12);

  EXPECT_HAS(fail("ramp_full_swing -file $hd -header {} -slew 0.01 -edge rise"), "exactly one");
  EXPECT_HAS(fail("ramp_full_swing -file $hd -slew 0.01 -edge up"), "rise or fall");
  EXPECT_HAS(fail("ramp_full_swing -file $hd -edge rise"), "-slew is required");
  EXPECT_HAS(fail("ramp_full_swing -file $hd -slew fast -edge rise"), "-slew");
  EXPECT_HAS(fail("ramp_full_swing -header {slew_derate_from_library 1.0} -slew 0.01 -edge rise"),
             "slew_lower_threshold_pct_rise");
  EXPECT_HAS(fail("ramp_full_swing -file ${cases}kit_header_garbled_derate.lib -slew 0.01 "
                  "-edge rise"),
             "slew_derate_from_library");
}

TEST_F(KitCommands, LookupTable) {
  std::string grid = "-index_1 {1 2 4} -index_2 {10 20 40} -values {{1 3 4} {2 7 10} {5 8 16}}";
  EXPECT_NEAR(number("lookup_table " + grid + " -at {1.5 15}"), 3.25, 1e-12);
  EXPECT_NEAR(number("lookup_table " + grid + " -at {0 15}"), -0.5, 1e-12);
  EXPECT_NEAR(number("lookup_table -index_1 {1 2 4} -values {1 3 4} -at 3"), 3.5, 1e-12);

  EXPECT_HAS(fail("lookup_table " + grid + " -at 1.5"), "-at needs 2 numbers");
  EXPECT_HAS(fail("lookup_table -index_1 {1 1 4} -index_2 {10 20 40} "
                  "-values {{1 3 4} {2 7 10} {5 8 16}} -at {1 10}"),
             "index_1 does not increase");
  EXPECT_HAS(fail("lookup_table " + grid + " -at {1.5 x}"), "-at");
  EXPECT_HAS(fail("lookup_table " + grid + " -at {1 2} -where 3"), "unknown option");
}

TEST_F(KitCommands, ReadLibertyTableKeepsValues) {
  run("set table [read_liberty_table ${cases}lookup_cell.lib lookup_buf Y A combinational "
      "cell_rise]");
  EXPECT_EQ(run("dict get $table index_1"), "0.05 0.2 0.8");
  EXPECT_EQ(run("lindex [dict get $table values] 1"), "0.13 0.2 0.33");
  EXPECT_NEAR(number("lookup_table -index_1 [dict get $table index_1] -index_2 "
                     "[dict get $table index_2] -values [dict get $table values] -at {0.1 0.01}"),
              0.12666666666666668, 1e-12);
  EXPECT_HAS(fail("read_liberty_table ${cases}lookup_cell.lib lookup_buf Y B combinational "
                  "cell_rise"),
             "no timing group");
}

TEST_F(KitCommands, ErrorsNameFile) {
  EXPECT_HAS(fail("read_kit_header ${cases}no_such_header.lib"), "no_such_header.lib");
  std::string missing = fail("read_kit_header ${cases}kit_header_no_upper_rise.lib");
  EXPECT_HAS(missing, "kit_header_no_upper_rise.lib");
  EXPECT_HAS(missing, "slew_upper_threshold_pct_rise");
  EXPECT_HAS(fail("read_kit_header"), "wrong # args");
}
