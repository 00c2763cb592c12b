// ----------------------------------------------------------------------------
// constraint_test.cpp  constraint stimulus and pass rule
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <string>

#include "char/constraint.h"
#include "common/error.h"

using namespace sneakpulse;

namespace {

constexpr double ns = 1e-9;
constexpr double vdd = 1.8;

Thresholds tt_thresholds() {
  Thresholds thresholds;
  thresholds.input_rise_pct = 50;
  thresholds.input_fall_pct = 50;
  thresholds.output_rise_pct = 50;
  thresholds.output_fall_pct = 50;
  thresholds.slew_lower_rise_pct = 20;
  thresholds.slew_upper_rise_pct = 80;
  thresholds.slew_lower_fall_pct = 20;
  thresholds.slew_upper_fall_pct = 80;
  thresholds.slew_derate = 1;
  return thresholds;
}

Ramps ramps(double clock, double data) { return {clock * ns, clock * ns, data * ns, data * ns}; }

// Level of a corner list at a time, as the PWL source gives it
double level_at(const Corners &corners, double time) {
  for (size_t k = 1; k < corners.size(); ++k)
    if (time <= corners[k].first) {
      double share = (time - corners[k - 1].first) / (corners[k].first - corners[k - 1].first);
      return corners[k - 1].second + share * (corners[k].second - corners[k - 1].second);
    }
  return corners.back().second;
}

// Last time the corner list crosses half swing in the given direction
double last_half_crossing(const Corners &corners, bool rising) {
  double found = -1;
  for (size_t k = 1; k < corners.size(); ++k) {
    double a = corners[k - 1].second, b = corners[k].second;
    bool crosses = rising ? (a < 0.5 && b >= 0.5) : (a > 0.5 && b <= 0.5);
    if (crosses)
      found = corners[k - 1].first + (0.5 - a) / (b - a) * (corners[k].first - corners[k - 1].first);
  }
  return found;
}

// Clock edge at 1 ns, Q from `from` to `to` volts between two times, then
// an optional bump back toward `from`
struct Trace {
  Waveform clock{"v(clk)", {}, {}};
  Waveform q{"v(q)", {}, {}};
};

Trace trace(double q_from, double q_to, double q_start, double q_end, double bump = 0) {
  Trace t;
  t.clock.time = {0, 0.99 * ns, 1.01 * ns, 10 * ns};
  t.clock.value = {0, 0, vdd, vdd};
  t.q.time = {0, q_start, q_end, 5 * ns, 5.1 * ns, 5.2 * ns, 10 * ns};
  double back = q_to + (q_from > q_to ? bump : -bump);
  t.q.value = {q_from, q_from, q_to, q_to, back, q_to, q_to};
  return t;
}

ConstraintPlan plan_at_one_nanosecond(bool q_rises) {
  ConstraintPlan plan;
  plan.capture = 1 * ns;
  plan.stop = 10 * ns;
  plan.q_rises = q_rises;
  return plan;
}

}  // namespace

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------
TEST(ConstraintPlan, SetupPlacesTheDataEdgeBeforeTheCapture) {
  for (double skew : {0.3, -0.2, 0.0}) {
    ConstraintPlan plan = plan_constraint(ConstraintTest::setup, true, skew * ns, ramps(0.5, 0.1), 0.3 * ns);
    EXPECT_NEAR(last_half_crossing(plan.data, true), plan.capture - skew * ns, 1e-15);
    EXPECT_NEAR(last_half_crossing(plan.clock, true), plan.capture, 1e-15);
    EXPECT_TRUE(plan.q_rises);
    EXPECT_DOUBLE_EQ(level_at(plan.data, 0), 0);
    EXPECT_GT(plan.stop, plan.capture + 0.6 * ns);
    EXPECT_EQ(plan.clock.size(), 12u);
    EXPECT_EQ(plan.data.size(), 8u);
  }
}

TEST(ConstraintPlan, HoldLeavesTheCapturedLevelAfterTheCapture) {
  // hold_rise: D is captured low and rises `skew` after the clock
  ConstraintPlan plan = plan_constraint(ConstraintTest::hold, true, 0.05 * ns, ramps(0.1, 0.2), 0.3 * ns);
  EXPECT_FALSE(plan.q_rises);
  EXPECT_DOUBLE_EQ(level_at(plan.data, 0), 1);
  EXPECT_NEAR(last_half_crossing(plan.data, true), plan.capture + 0.05 * ns, 1e-15);
  EXPECT_LT(last_half_crossing(plan.data, false), plan.capture - 1 * ns);

  // A hold far below zero still reaches the captured level first
  ConstraintPlan early = plan_constraint(ConstraintTest::hold, false, -3 * ns, ramps(0.1, 0.2), 0.3 * ns);
  EXPECT_TRUE(early.q_rises);
  EXPECT_NEAR(last_half_crossing(early.data, false), early.capture - 3 * ns, 1e-15);
  EXPECT_GT(early.data[1].first, early.first_capture + 0.3 * ns);
}

TEST(ConstraintPlan, PulseNarrowerThanItsRampsIsAnError) {
  EXPECT_THROW(pulse_corners(2 * ns, 2.2 * ns, 1 * ns, 1 * ns, true), Error);
  EXPECT_THROW(pulse_corners(2 * ns, 2.99 * ns, 1 * ns, 1 * ns, false), Error);

  // Exactly the ramp: a full swing with no flat top
  Corners least = pulse_corners(2 * ns, 3 * ns, 1 * ns, 1 * ns, true);
  ASSERT_EQ(least.size(), 3u);
  EXPECT_DOUBLE_EQ(least[1].second, 1);
  EXPECT_NEAR(last_half_crossing(least, false), 3 * ns, 1e-15);

  Corners dip = pulse_corners(2 * ns, 4 * ns, 1 * ns, 1 * ns, false);
  EXPECT_DOUBLE_EQ(dip[1].second, 0);
  EXPECT_NEAR(last_half_crossing(dip, true), 4 * ns, 1e-15);
}

TEST(ConstraintPlan, PulseWidthsBetweenHalfSwingPoints) {
  ConstraintPlan high = plan_constraint(ConstraintTest::pulse_high, true, 0.15 * ns, ramps(0.06, 0.01), 0.4 * ns);
  EXPECT_NEAR(last_half_crossing(high.clock, false) - last_half_crossing(high.clock, true), 0.15 * ns, 1e-15);
  ConstraintPlan low = plan_constraint(ConstraintTest::pulse_low, false, 0.15 * ns, ramps(0.06, 0.01), 0.4 * ns);
  EXPECT_NEAR(last_half_crossing(low.clock, true) - last_half_crossing(low.clock, false), 0.15 * ns, 1e-15);
  EXPECT_NEAR(last_half_crossing(low.clock, true), low.capture, 1e-15);
  // D reaches its new level before the low pulse starts
  EXPECT_LT(low.data[2].first, low.capture - 0.15 * ns);
  EXPECT_THROW(plan_constraint(ConstraintTest::pulse_low, true, 0, ramps(1.5, 0.01), 0.4 * ns), Error);
  EXPECT_THROW(plan_constraint(ConstraintTest::pulse_high, true, 0.15 * ns, ramps(1.5, 0.01), 0.4 * ns), Error);
}

TEST(ConstraintPlan, GarbledInputsFail) {
  EXPECT_THROW(plan_constraint(ConstraintTest::setup, true, 0, ramps(0, 0.1), 0.3 * ns), Error);
  EXPECT_THROW(plan_constraint(ConstraintTest::setup, true, 0, ramps(0.1, 0.1), 0), Error);
  EXPECT_THROW(plan_constraint(ConstraintTest::setup, true, NAN, ramps(0.1, 0.1), 0.3 * ns), Error);
}

// ----------------------------------------------------------------------------
// Pass rule
// ----------------------------------------------------------------------------
TEST(ConstraintVerdict, PushoutJustPastTheLimitFails) {
  // Reference 0.3 ns, limit 0.33 ns after the clock's 50% point at 1 ns
  for (double delay : {0.329, 0.331}) {
    double cross = 1 * ns + delay * ns;
    Trace t = trace(0, vdd, cross - 0.05 * ns, cross + 0.05 * ns);
    Verdict verdict = judge_capture(t.clock, t.q, plan_at_one_nanosecond(true), vdd, tt_thresholds(),
                                    0.3 * ns, 10);
    EXPECT_EQ(verdict.passes, delay < 0.33) << delay;
    EXPECT_NEAR(verdict.delay, delay * ns, 1e-15);
  }
}

TEST(ConstraintVerdict, GlitchJustPastTenPercentFails) {
  for (double bump : {0.17, 0.19}) {
    Trace t = trace(vdd, 0, 1.2 * ns, 1.3 * ns, bump);
    Verdict verdict = judge_capture(t.clock, t.q, plan_at_one_nanosecond(false), vdd, tt_thresholds(),
                                    0.3 * ns, 10);
    EXPECT_EQ(verdict.passes, bump < 0.18) << bump << " " << verdict.reason;
  }
}

TEST(ConstraintVerdict, QThatStaysFails) {
  Trace t = trace(0, 0, 1.2 * ns, 1.3 * ns);
  Verdict verdict = judge_capture(t.clock, t.q, plan_at_one_nanosecond(true), vdd, tt_thresholds(),
                                  0.3 * ns, 10);
  EXPECT_FALSE(verdict.passes);
  EXPECT_NE(verdict.reason.find("does not take"), std::string::npos);
}

TEST(ConstraintVerdict, WrongEdgeOfQIsAnError) {
  // Q rises while the plan expects it to fall: Q did not hold the stored high
  Trace t = trace(0, vdd, 1.2 * ns, 1.3 * ns);
  EXPECT_THROW(judge_capture(t.clock, t.q, plan_at_one_nanosecond(false), vdd, tt_thresholds(),
                             0.3 * ns, 10),
               Error);
}

TEST(ConstraintVerdict, ZeroPushoutLimitIsAnError) {
  Trace t = trace(0, vdd, 1.2 * ns, 1.3 * ns);
  EXPECT_THROW(judge_capture(t.clock, t.q, plan_at_one_nanosecond(true), vdd, tt_thresholds(),
                             0.3 * ns, 0),
               Error);
}

TEST(ConstraintVerdict, UnseenPointsLieOffTheGridAndItsMidpoints) {
  // The starting grid with the geometric and arithmetic midpoint of each interval
  const std::vector<double> grid{0.01, 0.255, 0.5, 1.0, 1.5};
  std::vector<double> avoided = grid;
  for (size_t i = 0; i + 1 < 5; ++i) {
    avoided.push_back(std::sqrt(avoided[i] * avoided[i + 1]));
    avoided.push_back(0.5 * (avoided[i] + avoided[i + 1]));
  }
  auto points = unseen_points(grid, grid);
  ASSERT_EQ(points.size(), 5u);
  for (const auto &[related, constrained] : points)
    for (double value : {related, constrained})
      for (double point : avoided) EXPECT_GT(std::fabs(value / point - 1), 0.05) << value << " " << point;
}

// ----------------------------------------------------------------------------
// Warm-start prediction
// ----------------------------------------------------------------------------
TEST(ConstraintPredict, ParallelogramOverTheNearestCorner) {
  std::map<std::pair<double, double>, double> solved{
      {{0.01, 0.01}, 0.05}, {{0.01, 0.255}, 0.12}, {{0.255, 0.01}, 0.02}};
  EXPECT_NEAR(*predict_from(solved, 0.255, 0.255), 0.12 + 0.02 - 0.05, 1e-12);
}

TEST(ConstraintPredict, LineAlongARow) {
  std::map<std::pair<double, double>, double> solved{{{0.01, 0.01}, 0.05}, {{0.01, 0.255}, 0.12}};
  EXPECT_NEAR(*predict_from(solved, 0.01, 0.5), 0.12 + 0.07 * (0.5 - 0.255) / 0.245, 1e-12);
}

TEST(ConstraintPredict, NearestPointOrNone) {
  std::map<std::pair<double, double>, double> solved;
  EXPECT_FALSE(predict_from(solved, 0.01, 0.01).has_value());
  solved[{0.01, 0.01}] = 0.05;
  solved[{1.5, 1.5}] = 0.4;
  EXPECT_NEAR(*predict_from(solved, 0.02, 0.01), 0.05, 1e-12);
  EXPECT_NEAR(*predict_from(solved, 1.0, 1.5), 0.4, 1e-12);
}

// ----------------------------------------------------------------------------
// Step check points
// ----------------------------------------------------------------------------
TEST(ConstraintStepPoints, GridCornersAMidpointAndAnUnseenPoint) {
  std::vector<double> grid{0.01, 0.255, 0.5, 1.0, 1.5};
  auto points = constraint_step_points(grid, grid);
  ASSERT_EQ(points.size(), 4u);
  EXPECT_EQ(points[0], std::make_pair(0.01, 0.01));
  EXPECT_EQ(points[1], std::make_pair(1.5, 1.5));

  // The arithmetic midpoint of 0.255 and 0.5 at the first related slew
  EXPECT_EQ(points[2].first, 0.01);
  EXPECT_NEAR(points[2].second, 0.3775, 1e-12);

  // The first unseen point, at 0.7 and 0.65 of the first cell
  EXPECT_EQ(points[3], unseen_points(grid, grid).front());
  EXPECT_NEAR(points[3].first, 0.1815, 1e-12);
  EXPECT_NEAR(points[3].second, 0.16925, 1e-12);
}

TEST(ConstraintStepPoints, TakenFromTheFinalGrid) {
  // dfxtp_4's hold rise grid of the exp results, where 0.3775 became an index
  // point, so the step check's midpoint moves to the second interval's own
  const std::vector<double> related{0.01, 0.07125, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.5};
  const std::vector<double> constrained{0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.7071067812, 1, 1.224744871,
                                        1.5};
  auto points = constraint_step_points(related, constrained);
  ASSERT_EQ(points.size(), 4u);
  EXPECT_EQ(points[1], std::make_pair(1.5, 1.5));
  EXPECT_NEAR(points[2].second, 0.101875, 1e-12);
  EXPECT_EQ(points[3], unseen_points(related, constrained).front());
  EXPECT_NEAR(points[3].first, 0.01 + 0.7 * 0.06125, 1e-12);
  EXPECT_NEAR(points[3].second, 0.01 + 0.65 * 0.06125, 1e-12);
}

TEST(ConstraintStepPoints, ShortAxesAndAnEmptyOne) {
  // Two constrained points hold one interval, and five related cells take
  // the five unseen points
  auto two = constraint_step_points({0.01, 0.255, 0.5, 1.0, 1.25, 1.5}, {0.01, 1.5});
  ASSERT_EQ(two.size(), 4u);
  EXPECT_NEAR(two[2].second, 0.755, 1e-12);
  for (const auto &[related, constrained] :
       {std::make_pair(std::vector<double>{0.01}, std::vector<double>{0.01, 1.5}),
        std::make_pair(std::vector<double>{0.01, 1.5}, std::vector<double>{}),
        std::make_pair(std::vector<double>{}, std::vector<double>{0.01})}) {
    try {
      constraint_step_points(related, constrained);
      FAIL() << "an axis of fewer than two points was taken";
    } catch (const Error &error) {
      EXPECT_NE(std::string(error.what()).find("has fewer than two points"), std::string::npos) << error.what();
    }
  }
}

// ----------------------------------------------------------------------------
// Written table at points off its grid
// ----------------------------------------------------------------------------
TEST(UnseenTable, PointOnTheWrittenIndexIsRefusedBeforeAnyRun) {
  JobSetup setup;
  setup.job = "extracted-tt-dfxtp_4-unseen_setup_rise";
  setup.run_dir = "/nonexistent/unseen_table_test";
  ConstraintArc arc;
  arc.related = "CLK";
  arc.pin = "D";
  arc.timing_type = "setup_rising";
  Table2D table;
  table.index1 = {0.01, 0.02, 1.5};
  table.index2 = {0.01, 0.5, 1.5};
  table.values = {{0.07, 0.1, 0.2}, {0.07, 0.1, 0.2}, {0.05, 0.08, 0.15}};

  // The first anchor has a related slew of 0.02 ns, which the table holds
  try {
    run_unseen(setup, arc, table, unseen_anchors(), true);
    FAIL() << "a point on index_1 was taken as unseen";
  } catch (const Error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("point 0 (related 0.02 ns constrained 0.03 ns) lies on index_1"),
              std::string::npos)
        << message;
  }

  table.index1 = {0.01, 0.5, 1.5};
  table.index2 = {0.01, 0.62, 1.5};
  try {
    run_unseen(setup, arc, table, unseen_anchors(), true);
    FAIL() << "a point on index_2 was taken as unseen";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("point 1 (related 0.18 ns constrained 0.62 ns) lies on index_2"),
              std::string::npos)
        << error.what();
  }

  EXPECT_THROW(run_unseen(setup, arc, table, {}, true), Error);
  EXPECT_THROW(run_unseen(setup, arc, table, {{0.02, -0.03}}, false), Error);
  EXPECT_TRUE(on_index({0.01, 0.5}, 0.5 * (1 + 1e-12)));
  EXPECT_FALSE(on_index({0.01, 0.5}, 0.5 * (1 + 1e-6)));
}
