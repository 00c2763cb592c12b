// ----------------------------------------------------------------------------
// pulse_test.cpp  pulse-width bound, unseen slews and gate inputs
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "char/constraint.h"
#include "common/error.h"
#include "liberty/lookup.h"

using namespace sneakpulse;

namespace {

PulseUnseenPoint point(double lookup, double simulated) {
  PulseUnseenPoint result;
  result.lookup = lookup;
  result.simulated = simulated;
  return result;
}

void expect_error(const std::vector<double> &index, const std::string &text) {
  try {
    pulse_unseen_slews(index);
    FAIL() << "index was taken: " << text;
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
  }
}

}  // namespace

// ----------------------------------------------------------------------------
// Bound
// ----------------------------------------------------------------------------
TEST(PulseBound, FivePercentOrTwoPicoseconds) {
  EXPECT_DOUBLE_EQ(pulse_bound(0.2), 0.01);
  EXPECT_DOUBLE_EQ(pulse_bound(0.04), 0.002);
  EXPECT_DOUBLE_EQ(pulse_bound(0.01), 0.002);
  EXPECT_DOUBLE_EQ(pulse_bound(-0.2), 0.01);
}

TEST(PulseBound, JustInsideAndJustPastInBothSenses) {
  // 5% of 0.2 ns is 10 ps
  EXPECT_TRUE(point(0.2 + 0.00999, 0.2).passes());
  EXPECT_FALSE(point(0.2 + 0.01001, 0.2).passes());
  EXPECT_TRUE(point(0.2 - 0.00999, 0.2).passes());
  EXPECT_FALSE(point(0.2 - 0.01001, 0.2).passes());

  // Below 40 ps the 2 ps floor holds
  EXPECT_TRUE(point(0.03 + 0.00199, 0.03).passes());
  EXPECT_FALSE(point(0.03 + 0.00201, 0.03).passes());
  EXPECT_TRUE(point(0.03 - 0.00199, 0.03).passes());
  EXPECT_FALSE(point(0.03 - 0.00201, 0.03).passes());

  // The share is of the simulated width, not of the table's
  EXPECT_FALSE(point(0.2102, 0.2).passes());
  EXPECT_TRUE(point(0.2, 0.2102).passes());
  EXPECT_DOUBLE_EQ(point(0.2102, 0.2).error(), 0.2102 - 0.2);
}

// ----------------------------------------------------------------------------
// Unseen slews
// ----------------------------------------------------------------------------
TEST(PulseUnseenSlews, StartingGrid) {
  std::vector<double> slews = pulse_unseen_slews({0.01, 0.255, 0.5, 1, 1.5});
  std::vector<double> expected{0, 0.005, 0.1, 0.1815, 0.4265, 0.85, 1.35};
  ASSERT_EQ(slews.size(), expected.size());
  for (size_t k = 0; k < expected.size(); ++k) EXPECT_NEAR(slews[k], expected[k], 1e-12) << k;
}

TEST(PulseUnseenSlews, EveryIntervalOfARefinedGridAtSevenTenths) {
  std::vector<double> index{0.01, 0.07125, 0.1019, 0.1325, 0.1838, 0.255, 0.5, 1, 1.5};
  std::vector<double> slews = pulse_unseen_slews(index);
  ASSERT_EQ(slews.size(), 3 + (index.size() - 1));
  EXPECT_EQ(slews[0], 0);
  EXPECT_DOUBLE_EQ(slews[1], 0.005);
  for (size_t i = 0; i + 1 < index.size(); ++i) {
    double wanted = index[i] + 0.7 * (index[i + 1] - index[i]);
    bool found = false;
    for (double slew : slews) found = found || std::fabs(slew - wanted) < 1e-12;
    EXPECT_TRUE(found) << "interval " << i;
  }
  for (size_t k = 1; k < slews.size(); ++k) EXPECT_LT(slews[k - 1], slews[k]);
}

TEST(PulseUnseenSlews, FixedSlewThatMeetsAnIntervalPointIsListedOnce) {
  // 0.1 lies at 0.7 of 0.065 to 0.115
  std::vector<double> slews = pulse_unseen_slews({0.01, 0.065, 0.115, 0.255});
  int count = 0;
  for (double slew : slews) count += std::fabs(slew - 0.1) < 1e-12;
  EXPECT_EQ(count, 1);
  EXPECT_EQ(slews.size(), 5u);
}

TEST(PulseUnseenSlews, ShortOrGarbledIndexFails) {
  expect_error({0.01}, "fewer than two points");
  expect_error({}, "fewer than two points");
  expect_error({0.01, 0.01, 1.5}, "index point 1 (0.01) does not increase");
  expect_error({0.5, 0.255}, "index point 1 (0.255) does not increase");
  expect_error({0, 0.255}, "index point 0 (0) is not a positive number");
  expect_error({0.01, std::nan("")}, "index point 1 (nan) is not a positive number");
}

// ----------------------------------------------------------------------------
// Ideal clock: the lookup below the first row
// ----------------------------------------------------------------------------
TEST(PulseLookup, IdealClockExtrapolatesTheFirstInterval) {
  // The committed dfxtp_1 high pulse of commit fc93c59, by hand:
  // 0.1614092 - 0.01 x (0.425 - 0.1614092) / 0.245 = 0.1506504 ns
  Table2D table;
  table.index1 = {0.01, 0.255, 0.5, 1, 1.5};
  table.values = {{0.1614092}, {0.425}, {0.8333333}, {1.666667}, {2.5}};
  EXPECT_NEAR(lookup(table, 0, 0), 0.1506504, 1e-7);
  EXPECT_NEAR(lookup(table, 0.1, 0), 0.2582385, 1e-7);
}

// ----------------------------------------------------------------------------
// Gate inputs refused before any run
// ----------------------------------------------------------------------------
TEST(PulseUnseenTable, BadInputsAreRefusedBeforeAnyRun) {
  JobSetup setup;
  setup.job = "extracted-tt-dfxtp_4-unseen_min_pulse_width_rise";
  setup.run_dir = "/nonexistent/pulse_test";
  PulseArc arc;
  arc.related = "CLK";
  arc.output = "Q";
  Table2D table;
  table.index1 = {0.01, 0.1, 1.5};
  table.values = {{0.16}, {0.18}, {2.5}};

  try {
    run_unseen_pulse(setup, arc, true, table, {0, 0.1}, true);
    FAIL() << "a slew on the index was taken as unseen";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("point 1 (0.1 ns) lies on index_1"), std::string::npos)
        << error.what();
  }
  EXPECT_THROW(run_unseen_pulse(setup, arc, true, table, {}, true), Error);
  EXPECT_THROW(run_unseen_pulse(setup, arc, true, table, {-0.01}, false), Error);
  EXPECT_THROW(run_unseen_pulse(setup, arc, false, table, {std::nan("")}, false), Error);

  Table2D two_axes = table;
  two_axes.index2 = {0.01};
  EXPECT_THROW(run_unseen_pulse(setup, arc, true, two_axes, {0.03}, true), Error);
  Table2D garbled = table;
  garbled.values.pop_back();
  EXPECT_THROW(run_unseen_pulse(setup, arc, true, garbled, {0.03}, true), Error);
}

// ----------------------------------------------------------------------------
// Refinement and step check of the job
// ----------------------------------------------------------------------------
TEST(PulseRefine, HalfTheBoundWithEightPoints) {
  RefineLimits limits = pulse_refine_limits();
  EXPECT_DOUBLE_EQ(limits.relative, 0.025);
  EXPECT_DOUBLE_EQ(limits.floor, 0.001);
  EXPECT_EQ(limits.max_added_per_axis, 8);
  EXPECT_FALSE(limits.max_added_total);
}

TEST(PulseStepSlews, IdealClockEndsAMidpointAndAnUnseenSlew) {
  std::vector<double> slews = pulse_step_slews({0.01, 0.07125, 0.101875, 0.255, 1.5});
  std::vector<double> expected{0, 0.01, 0.040625, 0.1, 1.5};
  ASSERT_EQ(slews.size(), expected.size());
  for (size_t k = 0; k < expected.size(); ++k) EXPECT_DOUBLE_EQ(slews[k], expected[k]) << k;

  // On the starting grid the first interval's midpoint lies above 0.1 ns
  slews = pulse_step_slews({0.01, 0.255, 0.5, 1, 1.5});
  EXPECT_EQ(slews, (std::vector<double>{0, 0.01, 0.1, 0.1325, 1.5}));
  EXPECT_THROW(pulse_step_slews({0.01}), Error);
}
