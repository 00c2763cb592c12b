// ----------------------------------------------------------------------------
// refine_test.cpp  midpoint refinement on synthetic tables
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

#include "char/constraint.h"
#include "char/refine.h"
#include "common/error.h"
#include "liberty/lookup.h"

using namespace sneakpulse;

namespace {

const std::vector<std::string> names{"cell_rise", "cell_fall", "rise_transition",
                                     "fall_transition"};

// Every table takes the same function, so one table's miss is every table's
PointMeasure all_tables(const std::function<double(double, double)> &function) {
  return [function](double x1, double x2) {
    PointValues values;
    for (const std::string &name : names) values[name] = function(x1, x2);
    return values;
  };
}

// Zero up to the kink, then rising with the given slope
double kink(double x, double at, double slope) { return x > at ? slope * (x - at) : 0; }

}  // namespace

TEST(Refine, BilinearFunctionNeedsNoPoint) {
  auto function = [](double x1, double x2) { return 0.3 + 0.1 * x1 + 2 * x2 + 0.5 * x1 * x2; };
  RefineResult result = measure_and_refine({1, 2, 4, 8}, {0.1, 0.2, 0.4}, names,
                                           all_tables(function), RefineLimits());
  EXPECT_TRUE(result.added_1.empty());
  EXPECT_TRUE(result.added_2.empty());
  EXPECT_TRUE(result.misses.empty());
  // 3 intervals by 3 lines, 2 by 4, 6 centres, each geometric and arithmetic
  EXPECT_EQ(result.checked, 2 * (9 + 8 + 6));
  EXPECT_EQ(result.measured, 12 + result.checked);
  EXPECT_NEAR(result.tables.at("cell_rise").values[3][2], function(8, 0.4), 1e-12);
}

TEST(Refine, KinkNeedsExactlyOnePointOnAxis1) {
  auto function = [](double x1, double x2) { return 1.0 + kink(x1, 3, 0.2) + 0.1 * x2; };
  RefineResult result = measure_and_refine({1, 2, 4, 8}, {0.1, 0.2, 0.4}, names,
                                           all_tables(function), RefineLimits());
  ASSERT_EQ(result.added_1.size(), 1u);
  EXPECT_DOUBLE_EQ(result.added_1[0], 3.0);
  EXPECT_TRUE(result.added_2.empty());
  EXPECT_TRUE(result.misses.empty());
  EXPECT_EQ(result.index_1, (std::vector<double>{1, 2, 3, 4, 8}));
  EXPECT_EQ(result.tables.at("fall_transition").values.size(), 5u);
}

TEST(Refine, StopsAtFourPointsAndReportsMiss) {
  auto function = [](double x1, double) { return std::exp(x1); };
  RefineResult result = measure_and_refine({1, 5, 9, 13}, {0.1, 0.2}, names,
                                           all_tables(function), RefineLimits());
  EXPECT_EQ(result.added_1.size(), 4u);
  EXPECT_TRUE(result.added_2.empty());
  EXPECT_EQ(result.misses, names);
  const RefineError &worst = result.worst.at("cell_rise");
  EXPECT_GT(worst.error, worst.bound);
  EXPECT_NEAR(worst.simulated, std::exp(worst.x1), 1e-9 * worst.simulated);
}

TEST(Refine, JustPastFloorBoundAddsPoint) {
  // Arithmetic midpoint 2 misses by c, the geometric one by 0.93 c; 2 ps floor
  auto bump = [](double c) {
    return [c](double x1, double) { return 0.01 + c * (x1 - 1) * (3 - x1); };
  };
  RefineResult past = measure_and_refine({1, 3}, {0.1, 0.2}, names, all_tables(bump(0.00201)),
                                         RefineLimits());
  RefineResult inside = measure_and_refine({1, 3}, {0.1, 0.2}, names,
                                           all_tables(bump(0.00199)), RefineLimits());
  ASSERT_EQ(past.added_1.size(), 1u);
  EXPECT_DOUBLE_EQ(past.added_1[0], 2.0);
  EXPECT_TRUE(inside.added_1.empty());
  EXPECT_TRUE(inside.misses.empty());
  EXPECT_NEAR(inside.worst.at("cell_fall").error, 0.00199, 1e-12);
  EXPECT_DOUBLE_EQ(inside.worst.at("cell_fall").bound, 0.002);
}

TEST(Refine, JustPastRelativeBoundAddsPoint) {
  // With 1 ns the bound is 5% of 1 + c, so the edge is c = 0.05 / 0.95
  double edge = 0.05 / 0.95;
  auto bump = [](double c) {
    return [c](double x1, double) { return 1.0 + c * (x1 - 1) * (3 - x1); };
  };
  RefineResult past = measure_and_refine({1, 3}, {0.1, 0.2}, names,
                                         all_tables(bump(1.01 * edge)), RefineLimits());
  RefineResult inside = measure_and_refine({1, 3}, {0.1, 0.2}, names,
                                           all_tables(bump(0.99 * edge)), RefineLimits());
  EXPECT_EQ(past.added_1.size(), 1u);
  EXPECT_TRUE(inside.added_1.empty());
}

TEST(Refine, LargerMissTakenFirstAxis1) {
  auto function = [](double x1, double x2) {
    return 1.0 + kink(x1, 3, 0.4) + kink(x2, 0.3, 2.0);
  };
  RefineResult result = measure_and_refine({1, 2, 4}, {0.1, 0.2, 0.4}, names,
                                           all_tables(function), RefineLimits());
  ASSERT_EQ(result.steps.size(), 2u);
  EXPECT_EQ(result.steps[0].axis, 1);
  EXPECT_DOUBLE_EQ(result.steps[0].value, 3.0);
  EXPECT_EQ(result.steps[1].axis, 2);
  EXPECT_DOUBLE_EQ(result.steps[1].value, 0.3);
  EXPECT_TRUE(result.misses.empty());
}

TEST(Refine, LargerMissTakenFirstAxis2) {
  auto function = [](double x1, double x2) {
    return 1.0 + kink(x1, 3, 0.2) + kink(x2, 0.3, 4.0);
  };
  RefineResult result = measure_and_refine({1, 2, 4}, {0.1, 0.2, 0.4}, names,
                                           all_tables(function), RefineLimits());
  ASSERT_EQ(result.steps.size(), 2u);
  EXPECT_EQ(result.steps[0].axis, 2);
  EXPECT_DOUBLE_EQ(result.steps[0].value, 0.3);
  EXPECT_EQ(result.steps[1].axis, 1);
  EXPECT_DOUBLE_EQ(result.steps[1].value, 3.0);
}

TEST(Refine, FullAxisDoesNotSpendOtherAxis) {
  // Curvature on axis 1 only: once axis 1 is full, its cell-centre misses
  // must not add load points
  auto function = [](double x1, double x2) { return std::exp(x1) + x2; };
  RefineResult result = measure_and_refine({1, 5, 9}, {0.1, 0.2, 0.4}, names,
                                           all_tables(function), RefineLimits());
  EXPECT_EQ(result.added_1.size(), 4u);
  EXPECT_TRUE(result.added_2.empty());
}

TEST(Refine, MissingTableValueThrows) {
  PointMeasure partial = [](double, double) { return PointValues{{"cell_rise", 1.0}}; };
  try {
    measure_and_refine({1, 2}, {0.1, 0.2}, names, partial, RefineLimits());
    FAIL() << "no error";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("cell_fall"), std::string::npos) << error.what();
  }
}

TEST(Refine, GarbledAxisThrows) {
  auto function = [](double, double) { return 1.0; };
  EXPECT_THROW(measure_and_refine({0, 1}, {0.1, 0.2}, names, all_tables(function),
                                  RefineLimits()),
               Error);
  EXPECT_THROW(measure_and_refine({1, 1}, {0.1, 0.2}, names, all_tables(function),
                                  RefineLimits()),
               Error);
  EXPECT_THROW(measure_and_refine({1, 2}, {}, names, all_tables(function), RefineLimits()),
               Error);
}

TEST(Refine, ProgressCountsEveryPointDownToNoneLeft) {
  auto function = [](double x1, double x2) { return 0.3 + 0.1 * x1 + 2 * x2 + 0.5 * x1 * x2; };
  std::vector<std::pair<int, int>> calls;
  RefineProgress progress = [&](int done, int left) { calls.push_back({done, left}); };
  RefineResult result = measure_and_refine({1, 2, 4, 8}, {0.1, 0.2, 0.4}, names,
                                           all_tables(function), RefineLimits(), progress);
  ASSERT_EQ(static_cast<int>(calls.size()), result.measured);
  EXPECT_EQ(calls.front(), std::make_pair(1, result.measured - 1));
  EXPECT_EQ(calls.back(), std::make_pair(result.measured, 0));
  for (size_t i = 1; i < calls.size(); ++i) EXPECT_EQ(calls[i].first, calls[i - 1].first + 1);
}

TEST(Refine, ProgressGrowsWhenAPointIsAdded) {
  auto function = [](double x1, double x2) { return 1.0 + kink(x1, 3, 0.2) + 0.1 * x2; };
  int most_planned = 0;
  int last_left = -1;
  RefineProgress progress = [&](int done, int left) {
    most_planned = std::max(most_planned, done + left);
    last_left = left;
  };
  RefineResult result = measure_and_refine({1, 2, 4, 8}, {0.1, 0.2, 0.4}, names,
                                           all_tables(function), RefineLimits(), progress);
  ASSERT_EQ(result.added_1.size(), 1u);
  EXPECT_EQ(last_left, 0);
  // 12 grid points and 46 midpoints before the point at 3 is added
  EXPECT_GT(most_planned, 58);
  EXPECT_EQ(most_planned, result.measured);
}

// ----------------------------------------------------------------------------
// Midpoints decided by a check instead of a measure
// ----------------------------------------------------------------------------
namespace {

// The check a constraint job makes: within bound exactly when the function
// lies within it of the lookup; else the point is measured
PointCheck exact_check(const std::function<double(double, double)> &function, int *calls) {
  return [function, calls](double x1, double x2, const PointValues &lookup,
                           const PointValues &bound) -> std::optional<PointValues> {
    ++*calls;
    double value = function(x1, x2);
    if (std::fabs(lookup.at("values") - value) <= bound.at("values")) return std::nullopt;
    return PointValues{{"values", value}};
  };
}

RefineLimits absolute(double floor) {
  RefineLimits limits;
  limits.relative = 0;
  limits.floor = floor;
  return limits;
}

}  // namespace

TEST(Refine, CheckDecidesMidpointsWithoutMeasuring) {
  auto function = [](double x1, double x2) { return 0.3 + 0.1 * x1 + 2 * x2; };
  int measured = 0, checked = 0;
  PointMeasure measure = [&](double x1, double x2) {
    ++measured;
    return PointValues{{"values", function(x1, x2)}};
  };
  RefineResult result = measure_and_refine({1, 2, 4}, {0.1, 0.2}, {"values"}, measure,
                                           absolute(0.003), nullptr, exact_check(function, &checked));
  EXPECT_EQ(measured, 6);                 // the grid only
  EXPECT_EQ(result.decided, checked);
  EXPECT_EQ(result.decided, 2 * (2 * 2 + 3 * 1 + 2 * 1));
  EXPECT_TRUE(result.misses.empty());
}

TEST(Refine, CheckJustPastTheBoundMeasuresAndAddsThePoint) {
  // The kink puts the arithmetic midpoint 3 of [2, 4] 0.0031 above the lookup
  for (double height : {0.0029, 0.0031}) {
    auto function = [height](double x1, double) { return x1 == 3 ? 1.0 + height : 1.0; };
    int checked = 0;
    RefineResult result =
        measure_and_refine({1, 2, 4}, {0.1, 0.2}, {"values"},
                           [&](double x1, double x2) { return PointValues{{"values", function(x1, x2)}}; },
                           absolute(0.003), nullptr, exact_check(function, &checked));
    EXPECT_EQ(result.added_1.size(), height > 0.003 ? 1u : 0u) << height;
  }
}

TEST(Refine, CheckNeedsAnAbsoluteBound) {
  int checked = 0;
  auto function = [](double, double) { return 1.0; };
  EXPECT_THROW(measure_and_refine({1, 2}, {0.1, 0.2}, {"values"},
                                  [&](double x1, double x2) { return PointValues{{"values", function(x1, x2)}}; },
                                  RefineLimits(), nullptr, exact_check(function, &checked)),
               Error);
}

// ----------------------------------------------------------------------------
// Constraint midpoints at half the unseen bound
// ----------------------------------------------------------------------------
TEST(Refine, ConstraintLimitsHoldMidpointsToHalfTheUnseenBound) {
  RefineLimits limits = constraint_refine_limits();
  EXPECT_EQ(limits.relative, 0);
  EXPECT_DOUBLE_EQ(limits.floor, 1.5e-3);
  EXPECT_DOUBLE_EQ(2 * kMidpointBound, kUnseenBound);
  EXPECT_EQ(limits.max_added_per_axis, 8);
  ASSERT_TRUE(limits.max_added_total.has_value());
  EXPECT_EQ(*limits.max_added_total, 12);

  // Clock-to-Q keeps the defaults: 4 an axis and no total
  EXPECT_EQ(RefineLimits().max_added_per_axis, 4);
  EXPECT_FALSE(RefineLimits().max_added_total.has_value());
}

TEST(Refine, ConstraintMidpointPastHalfTheBoundIsSearchedAndAdded) {
  // The constraint at the arithmetic midpoint 0.3775 of [0.255, 0.5] stands
  // above the lookup by the height; the stub rule passes every skew at or
  // above it, as a constraint search does
  for (double height : {1.4e-3, 1.6e-3}) {
    auto function = [height](double, double x2) {
      return std::fabs(x2 - 0.3775) < 1e-12 ? 0.1 + height : 0.1;
    };
    int searched = 0;
    PointCheck check = [&](double x1, double x2, const PointValues &lookup,
                           const PointValues &bound) -> std::optional<PointValues> {
      double truth = function(x1, x2);
      PassRule rule = [truth](double skew) { return skew >= truth; };
      if (within_bound(rule, lookup.at("values"), bound.at("values"))) return std::nullopt;
      ++searched;
      return PointValues{{"values", truth}};
    };
    PointMeasure measure = [&](double x1, double x2) { return PointValues{{"values", function(x1, x2)}}; };
    RefineResult result = measure_and_refine({0.01, 0.255, 0.5}, {0.01, 0.255, 0.5}, {"values"}, measure,
                                             constraint_refine_limits(), nullptr, check);
    EXPECT_TRUE(result.added_1.empty()) << height;
    if (height < 1.5e-3) {
      EXPECT_EQ(searched, 0);
      EXPECT_TRUE(result.added_2.empty());
    } else {
      EXPECT_GE(searched, 1);
      ASSERT_EQ(result.added_2.size(), 1u);
      EXPECT_NEAR(result.added_2.front(), 0.3775, 1e-12);
    }
    EXPECT_TRUE(result.misses.empty()) << height;
  }
}

// ----------------------------------------------------------------------------
// Limits on the points added
// ----------------------------------------------------------------------------
namespace {

// Kinks at the arithmetic midpoint of each interval of 1, 2, 3, ..., so each
// kink needs exactly one added point. Slopes rise from 0.01 ns/ns by 5% a
// kink, axis 2 half a step above axis 1, so every miss differs from the rest.
struct Kinks {
  int axis_1;
  int axis_2;

  std::vector<double> grid(int kinks) const {
    std::vector<double> axis;
    for (int k = 0; k <= std::max(kinks, 1); ++k) axis.push_back(1.0 + k);
    return axis;
  }
  static double slope(int axis, int k) { return 0.01 * (1 + 0.05 * k + (axis == 2 ? 0.025 : 0)); }
  double operator()(double x1, double x2) const {
    double value = 0.1;
    for (int k = 0; k < axis_1; ++k) value += kink(x1, 1.5 + k, slope(1, k));
    for (int k = 0; k < axis_2; ++k) value += kink(x2, 1.5 + k, slope(2, k));
    return value;
  }
  RefineResult refine(const RefineLimits &limits) const {
    Kinks function = *this;
    PointMeasure measure = [function](double x1, double x2) {
      return PointValues{{"values", function(x1, x2)}};
    };
    return measure_and_refine(grid(axis_1), grid(axis_2), {"values"}, measure, limits);
  }
};

// The smallest error a kink of the function leaves unrefined, ns
double least_kink_error(int axis, int k) { return Kinks::slope(axis, k) / 4; }

}  // namespace

TEST(RefineLimits, EveryKinkMissesTheConstraintBound) {
  // Unrefined, the least kink misses 1.5 ps at its midpoint
  EXPECT_GT(least_kink_error(1, 0), kMidpointBound);
  RefineLimits none = constraint_refine_limits();
  none.max_added_per_axis = 0;
  RefineResult result = Kinks{1, 0}.refine(none);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NEAR(result.worst.at("values").error, least_kink_error(1, 0), 1e-12);
}

TEST(RefineLimits, AxisLimitJustReachedMeetsTheBound) {
  RefineResult result = Kinks{8, 0}.refine(constraint_refine_limits());
  EXPECT_EQ(result.added_1.size(), 8u);
  EXPECT_TRUE(result.added_2.empty());
  EXPECT_TRUE(result.misses.empty());
}

TEST(RefineLimits, AxisLimitJustPassedMissesAtTheLeastKink) {
  RefineResult result = Kinks{9, 0}.refine(constraint_refine_limits());
  EXPECT_EQ(result.added_1.size(), 8u);
  ASSERT_EQ(result.misses, std::vector<std::string>{"values"});
  const RefineError &worst = result.worst.at("values");
  EXPECT_DOUBLE_EQ(worst.x1, 1.5);
  EXPECT_NEAR(worst.error, least_kink_error(1, 0), 1e-12);
}

TEST(RefineLimits, TotalJustReachedMeetsTheBound) {
  // 8 + 4 and 6 + 6 both need exactly 12 points
  for (Kinks kinks : {Kinks{8, 4}, Kinks{6, 6}}) {
    RefineResult result = kinks.refine(constraint_refine_limits());
    EXPECT_EQ(result.added_1.size(), static_cast<size_t>(kinks.axis_1)) << kinks.axis_1;
    EXPECT_EQ(result.added_2.size(), static_cast<size_t>(kinks.axis_2)) << kinks.axis_1;
    EXPECT_TRUE(result.misses.empty()) << kinks.axis_1;
  }
}

TEST(RefineLimits, TotalJustPassedMissesAtTheLeastKink) {
  // 7 + 6 needs 13; the least kink of all, on axis 1, is the one left
  RefineResult result = Kinks{7, 6}.refine(constraint_refine_limits());
  EXPECT_EQ(result.added_1.size() + result.added_2.size(), 12u);
  EXPECT_EQ(result.added_1.size(), 6u);
  EXPECT_EQ(result.added_2.size(), 6u);
  ASSERT_EQ(result.misses, std::vector<std::string>{"values"});
  EXPECT_DOUBLE_EQ(result.worst.at("values").x1, 1.5);
  EXPECT_NEAR(result.worst.at("values").error, least_kink_error(1, 0), 1e-12);
}

TEST(RefineLimits, EightAndEightStopAtTwelveAndListTheMiss) {
  RefineResult result = Kinks{8, 8}.refine(constraint_refine_limits());
  // The largest misses go first, and they alternate between the axes
  EXPECT_EQ(result.added_1.size(), 6u);
  EXPECT_EQ(result.added_2.size(), 6u);
  EXPECT_EQ(result.index_1.size(), 15u);
  EXPECT_EQ(result.index_2.size(), 15u);
  ASSERT_EQ(result.misses, std::vector<std::string>{"values"});

  // Two kinks are left on each axis, and the worst miss is the centre of the
  // cell that holds the larger of each
  const RefineError &worst = result.worst.at("values");
  EXPECT_GT(worst.error, worst.bound);
  EXPECT_DOUBLE_EQ(worst.x1, 2.5);
  EXPECT_DOUBLE_EQ(worst.x2, 2.5);
  EXPECT_NEAR(worst.error, least_kink_error(1, 1) + least_kink_error(2, 1), 1e-12);
}

TEST(RefineLimits, NoTotalAddsUpToEachAxisLimit) {
  RefineLimits limits = constraint_refine_limits();
  limits.max_added_total.reset();
  RefineResult result = Kinks{8, 8}.refine(limits);
  EXPECT_EQ(result.added_1.size(), 8u);
  EXPECT_EQ(result.added_2.size(), 8u);
  EXPECT_TRUE(result.misses.empty());
}

TEST(RefineLimits, NegativeTotalThrows) {
  RefineLimits limits = constraint_refine_limits();
  limits.max_added_total = -1;
  try {
    Kinks{1, 0}.refine(limits);
    FAIL() << "a negative total was taken";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("refinement limits are negative"), std::string::npos)
        << error.what();
  }
}

// ----------------------------------------------------------------------------
// A point below the first row, looked up by extrapolation
// ----------------------------------------------------------------------------
namespace {

// Linear in x1 on the grid and its midpoints; at x1 = 0 it stands off the
// line by `offset`, so only the point below the first row can miss
PointMeasure offset_at_zero(double base, double offset) {
  return all_tables([base, offset](double x1, double x2) {
    return base + 0.05 * x1 + 0.1 * x2 + (x1 == 0 ? offset : 0);
  });
}

RefineLimits half_pulse_bound() {
  RefineLimits limits;
  limits.relative = 0.025;
  limits.floor = 0.001;
  limits.max_added_per_axis = 3;
  return limits;
}

RefineResult below_zero(double base, double offset) {
  return measure_and_refine({0.01, 0.255, 0.5}, {0.01}, names, offset_at_zero(base, offset), half_pulse_bound(),
                            nullptr, nullptr, 0.0);
}

}  // namespace

TEST(RefineBelow, JustInsideTheBoundAddsNothing) {
  // At 0.201 ns the bound is 2.5% of the simulated width: +5.154 ps and
  // -4.902 ps are its edges. At 0.021 ns the 1 ps floor holds.
  for (auto [base, offset] : {std::pair{0.2, 0.00515}, {0.2, -0.00490}, {0.02, 0.00099}, {0.02, -0.00099}}) {
    RefineResult result = below_zero(base, offset);
    EXPECT_TRUE(result.added_1.empty()) << base << " " << offset;
    EXPECT_TRUE(result.misses.empty()) << base << " " << offset;
    EXPECT_NEAR(result.worst.at("cell_rise").error, std::fabs(offset), 1e-12);
    EXPECT_EQ(result.worst.at("cell_rise").x1, 0.0);
  }
}

TEST(RefineBelow, JustPastTheBoundAddsTheFirstGeometricMidpointAndListsTheMiss) {
  // The line stays, so each added point leaves the miss where it was
  for (auto [base, offset] : {std::pair{0.2, 0.00516}, {0.2, -0.00491}, {0.02, 0.00101}, {0.02, -0.00101}}) {
    RefineResult result = below_zero(base, offset);
    ASSERT_EQ(result.added_1.size(), 3u) << base << " " << offset;
    EXPECT_DOUBLE_EQ(result.added_1[0], std::sqrt(0.01 * 0.255));
    EXPECT_DOUBLE_EQ(result.added_1[1], std::sqrt(0.01 * result.added_1[0]));
    EXPECT_EQ(result.misses, names);
    EXPECT_EQ(result.worst.at("cell_fall").x1, 0.0);
    EXPECT_NEAR(result.worst.at("cell_fall").error, std::fabs(offset), 1e-12);
  }
}

TEST(RefineBelow, SteepFirstIntervalIsMendedByItsMidpoints) {
  // The flat race limit meets a steep floor inside the first interval; the
  // first interval's slope carried the extrapolation far below it
  auto width = [](double x1, double) { return std::max(0.16 + 0.05 * x1, x1 / 0.6); };
  RefineLimits limits = half_pulse_bound();
  limits.max_added_per_axis = 8;
  RefineResult result = measure_and_refine({0.01, 0.255, 0.5, 1, 1.5}, {0.01}, names, all_tables(width),
                                           limits, nullptr, nullptr, 0.0);
  EXPECT_TRUE(result.misses.empty());
  const Table2D &table = result.tables.at("rise_transition");
  EXPECT_LT(std::fabs(lookup(table, 0, 0.01) - width(0, 0)), 0.001);
  for (double x1 = 0.01; x1 < 1.5; x1 += 0.001)
    EXPECT_LT(std::fabs(lookup(table, x1, 0.01) - width(x1, 0)), std::max(0.05 * width(x1, 0), 0.002)) << x1;
}

TEST(RefineBelow, PointNotBelowTheFirstRowIsRefused) {
  PointMeasure line = offset_at_zero(0.2, 0);
  EXPECT_THROW(measure_and_refine({0.01, 0.255}, {0.01}, names, line, half_pulse_bound(), nullptr, nullptr, 0.01),
               Error);
  EXPECT_THROW(measure_and_refine({0.01}, {0.01}, names, line, half_pulse_bound(), nullptr, nullptr, 0.0), Error);
  EXPECT_THROW(measure_and_refine({0.01, 0.255}, {0.01}, names, line, half_pulse_bound(), nullptr, nullptr,
                                  std::nan("")),
               Error);
}
