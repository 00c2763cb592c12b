// ----------------------------------------------------------------------------
// clock_to_q_test.cpp  edge placement of the characterisation decks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <utility>
#include <vector>

#include "char/clock_to_q.h"
#include "char/pin_capacitance.h"
#include "common/error.h"

using namespace sneakpulse;

namespace {

constexpr double ns = 1e-9;

// Ramps of a 0.01 ns and a 5 ns slew at 20 to 80% thresholds
constexpr double fast_ramp = 0.01 * ns / 0.6;
constexpr double slow_ramp = 5 * ns / 0.6;

void expect_clean_plan(double clock_ramp, double data_ramp, double settle) {
  ClockToQTiming timing = plan_clock_to_q(clock_ramp, clock_ramp, data_ramp, data_ramp, settle);
  SCOPED_TRACE("clock ramp " + std::to_string(clock_ramp / ns) + " ns, settle " +
               std::to_string(settle / ns) + " ns");

  EXPECT_NEAR(timing.setup, data_ramp + clock_ramp + 2 * ns, 1e-15);
  EXPECT_GE(timing.hold, timing.setup);
  EXPECT_GT(timing.clock_rise[0] - clock_ramp / 2, 0);

  // Each data edge, 50% to 50%, is the setup before the edge that captures it
  EXPECT_NEAR(timing.clock_rise[1] - timing.data_rise, timing.setup, 1e-15);
  EXPECT_NEAR(timing.clock_rise[2] - timing.data_fall, timing.setup, 1e-15);

  // No ramp overlaps another, with 2 ns between data and the capturing clock
  for (int k = 0; k < 3; ++k) {
    double next_data = k == 0 ? timing.data_rise : k == 1 ? timing.data_fall : timing.stop;
    EXPECT_LT(timing.clock_rise[k] + clock_ramp / 2, timing.clock_fall[k] - clock_ramp / 2);
    EXPECT_LT(timing.clock_fall[k] + clock_ramp / 2, next_data - data_ramp / 2);
    EXPECT_GE(next_data - data_ramp / 2, timing.clock_rise[k] + settle);
    if (k < 2) {
      EXPECT_GE(timing.clock_rise[k + 1] - clock_ramp / 2 - (next_data + data_ramp / 2),
                2 * ns - 1e-15);
    }
  }
  EXPECT_NEAR(timing.period, timing.clock_rise[1] - timing.clock_rise[0], 1e-15);
}

}  // namespace

TEST(ClockToQPlan, FastAndSlowSlews) {
  expect_clean_plan(fast_ramp, fast_ramp, 0.4 * ns);
  expect_clean_plan(slow_ramp, fast_ramp, 0.4 * ns);
  expect_clean_plan(fast_ramp, slow_ramp, 0.4 * ns);
  expect_clean_plan(slow_ramp, slow_ramp, 30 * ns);
}

TEST(ClockToQPlan, SettleLengthensHoldOnly) {
  ClockToQTiming short_settle = plan_clock_to_q(fast_ramp, fast_ramp, fast_ramp, fast_ramp, 0);
  ClockToQTiming long_settle = plan_clock_to_q(fast_ramp, fast_ramp, fast_ramp, fast_ramp, 20 * ns);
  EXPECT_DOUBLE_EQ(short_settle.setup, long_settle.setup);
  EXPECT_NEAR(long_settle.hold, 20 * ns + fast_ramp / 2, 1e-15);
  EXPECT_LT(short_settle.hold, long_settle.hold);
}

TEST(ClockToQPlan, BadRampOrSettleThrows) {
  double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(plan_clock_to_q(0, fast_ramp, fast_ramp, fast_ramp, 0), Error);
  EXPECT_THROW(plan_clock_to_q(fast_ramp, -fast_ramp, fast_ramp, fast_ramp, 0), Error);
  EXPECT_THROW(plan_clock_to_q(fast_ramp, fast_ramp, nan, fast_ramp, 0), Error);
  EXPECT_THROW(plan_clock_to_q(fast_ramp, fast_ramp, fast_ramp, fast_ramp, -1 * ns), Error);
}

TEST(ClockToQPlan, SettleAllowanceFollowsLoad) {
  SettleFit fit{0.0005, 0.5 * ns, 0.5, 5.5 * ns};
  EXPECT_NEAR(fit.allowance(0.0005), 1.5 * 0.5 * ns + 0.2 * ns, 1e-15);
  EXPECT_NEAR(fit.allowance(0.5), 1.5 * 5.5 * ns + 0.2 * ns, 1e-15);
  EXPECT_NEAR(fit.allowance(0.25025), 1.5 * 3.0 * ns + 0.2 * ns, 1e-15);
}

TEST(PinCapacitancePlan, WindowsDoNotOverlap) {
  for (double ramp : {fast_ramp, slow_ramp}) {
    PinCapacitanceTiming timing = plan_pin_capacitance(ramp, ramp);
    double edges[] = {timing.set_rise,   timing.set_fall,  timing.clock_rise,
                      timing.clock_fall, timing.data_rise, timing.data_fall, timing.stop};
    EXPECT_GT(edges[0] - ramp / 2, 0);
    for (int k = 0; k + 1 < 7; ++k)
      EXPECT_GT(edges[k + 1] - ramp / 2, edges[k] + ramp / 2 + timing.settle) << "edge " << k;
  }
  EXPECT_THROW(plan_pin_capacitance(0, fast_ramp), Error);
}

// ----------------------------------------------------------------------------
// Step check points
// ----------------------------------------------------------------------------
namespace {

const std::vector<double> kit_slews{0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> kit_loads{0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331,
                                    0.162058};

bool near_any(double value, const std::vector<double> &points) {
  for (double point : points)
    if (std::fabs(value / point - 1) < 1e-6) return true;
  return false;
}

// Index values and both midpoints of every interval
std::vector<double> grid_and_midpoints(const std::vector<double> &axis) {
  std::vector<double> points = axis;
  for (size_t i = 0; i + 1 < axis.size(); ++i) {
    points.push_back(std::sqrt(axis[i] * axis[i + 1]));
    points.push_back(0.5 * (axis[i] + axis[i + 1]));
  }
  return points;
}

}  // namespace

TEST(ClockToQStepPoints, GridPointsAMidpointAndAPointOffBoth) {
  auto points = clock_to_q_step_points(kit_slews, kit_loads);
  ASSERT_EQ(points.size(), 7u + 2u + 2u);
  for (size_t k = 0; k < 7; ++k) EXPECT_EQ(points[k], std::make_pair(kit_slews[k], kit_loads[0]));
  EXPECT_EQ(points[7], std::make_pair(0.01, 0.162058));
  EXPECT_EQ(points[8], std::make_pair(1.5, 0.162058));

  // The geometric midpoint of the first slew interval, which refinement checks
  EXPECT_NEAR(points[9].first, std::sqrt(0.01 * 0.0230506), 1e-12);
  EXPECT_EQ(points[9].second, 0.0005);

  // A third of the way in log, on neither axis's grid nor any of its midpoints
  const auto &[slew, load] = points[10];
  EXPECT_NEAR(std::log(slew / 0.01) / std::log(0.0230506 / 0.01), 1.0 / 3, 1e-9);
  EXPECT_NEAR(std::log(load / 0.0005) / std::log(0.00131045 / 0.0005), 1.0 / 3, 1e-9);
  EXPECT_FALSE(near_any(slew, grid_and_midpoints(kit_slews)));
  EXPECT_FALSE(near_any(load, grid_and_midpoints(kit_loads)));
}

TEST(ClockToQStepPoints, ShortAxesAndAnEmptyOne) {
  auto one_load = clock_to_q_step_points({0.01, 1.5}, {0.0005});
  ASSERT_EQ(one_load.size(), 3u);
  EXPECT_NEAR(one_load[2].first, std::sqrt(0.015), 1e-12);
  EXPECT_EQ(clock_to_q_step_points({0.01}, {0.0005, 0.16}).size(), 2u);
  EXPECT_THROW(clock_to_q_step_points({}, {0.0005}), Error);
  EXPECT_THROW(clock_to_q_step_points({0.01}, {}), Error);
}
