// ----------------------------------------------------------------------------
// unseen_test.cpp  unseen-point decision and search on a stub pass rule
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "char/unseen.h"
#include "common/error.h"

using namespace sneakpulse;

namespace {

// Skews at or above `at` pass; every call stands for one transient
struct Step {
  double at;
  int calls = 0;
  bool operator()(double value) {
    ++calls;
    return value >= at;
  }
};

// The cold bracket of a 0.01 ns clock and data slew and a 0.3 ns reference
const Bracket cold{0.3333, -0.3333};

constexpr double lookup = 0.0421;   // ns
constexpr double ps = 1e-3;

UnseenCheck run(Step &step) {
  return check_unseen_point("arc CLK to D setup_rising rise, point 0.02 0.03", lookup, cold,
                            [&step](double value) { return step(value); });
}

}  // namespace

TEST(Unseen, JustInsideTheBoundPassesBothWays) {
  for (double offset : {2.9 * ps, -2.9 * ps}) {
    Step step{lookup + offset};
    UnseenCheck check = run(step);
    EXPECT_TRUE(check.passes()) << offset;
    EXPECT_GE(check.simulated, step.at) << offset;
    EXPECT_LE(check.simulated, step.at + 0.12 * ps) << offset;
    EXPECT_LE(std::fabs(check.error()), 3 * ps) << offset;
  }
}

TEST(Unseen, JustPastTheBoundMissesBothWays) {
  Step late{lookup + 3.1 * ps};
  UnseenCheck check = run(late);
  EXPECT_FALSE(check.passes());
  EXPECT_FALSE(check.above_passes);
  EXPECT_TRUE(check.below_fails);
  EXPECT_NEAR(check.error(), -3.1 * ps, 0.12 * ps);

  Step early{lookup - 3.1 * ps};
  check = run(early);
  EXPECT_FALSE(check.passes());
  EXPECT_TRUE(check.above_passes);
  EXPECT_FALSE(check.below_fails);
  EXPECT_NEAR(check.error(), 3.1 * ps, 0.12 * ps);
}

TEST(Unseen, TwoRunsDecideAndSixMoreGiveTheError) {
  Step step{lookup + 1.0 * ps};
  UnseenCheck check = run(step);
  EXPECT_TRUE(check.passes());
  EXPECT_TRUE(check.search.warm);
  EXPECT_EQ(check.search.doublings, 0);
  EXPECT_EQ(step.calls, 2 + 6);
}

TEST(Unseen, SearchEndsAtTheUsualResolution) {
  // Six halvings of the 6 ps bracket leave 0.094 ps, so an error of 2.719 ps
  // (29 steps of 0.094 ps) can be reported, which a search that stopped at
  // 0.1875 ps could not give
  for (double below : {2.70 * ps, 2.75 * ps}) {
    Step step{lookup - below};
    UnseenCheck check = run(step);
    EXPECT_EQ(check.search.halvings, 6) << below;
    EXPECT_LE(check.search.last.width(), 0.12 * ps) << below;
    EXPECT_GE(check.simulated, step.at) << below;
    EXPECT_LT(check.simulated - step.at, check.search.last.width()) << below;
  }
  Step odd{lookup - 2.75 * ps};
  EXPECT_NEAR(run(odd).error(), 2.71875 * ps, 1e-9 * ps);
}

TEST(Unseen, FarMissFallsBackToTheColdBracket) {
  // The planted swap moves points by 51 to 273 ps, beyond three doublings of 6 ps
  for (double offset : {51 * ps, -273 * ps}) {
    Step step{lookup + offset};
    UnseenCheck check;
    ASSERT_NO_THROW(check = run(step)) << offset;
    EXPECT_FALSE(check.passes()) << offset;
    EXPECT_FALSE(check.search.warm) << offset;
    EXPECT_NEAR(check.error(), -offset, 0.12 * ps) << offset;
  }
}

TEST(Unseen, MissWithinThreeDoublingsStaysWarm) {
  Step step{lookup - 20 * ps};
  UnseenCheck check = run(step);
  EXPECT_FALSE(check.passes());
  EXPECT_TRUE(check.search.warm);
  EXPECT_EQ(check.search.doublings, 2);
  EXPECT_NEAR(check.error(), 20 * ps, 0.12 * ps);
}

TEST(Unseen, NoRaceEvenInTheColdBracketNamesThePoint) {
  Step step{-10};
  try {
    run(step);
    FAIL() << "a point with no race was decided";
  } catch (const Error &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("point 0.02 0.03"), std::string::npos) << message;
    EXPECT_NE(message.find("no race"), std::string::npos) << message;
  }
}

TEST(Unseen, GarbledInputsFail) {
  Step step{lookup};
  auto rule = [&step](double value) { return step(value); };
  EXPECT_THROW(check_unseen_point("point", std::nan(""), cold, rule), Error);
  EXPECT_THROW(check_unseen_point("point", lookup, cold, rule, 0), Error);
  EXPECT_THROW(check_unseen_point("point", lookup, Bracket{-0.3, 0.3}, rule), Error);
  EXPECT_EQ(step.calls, 0);
}

TEST(Unseen, RememberedRuleSimulatesEachValueOnce) {
  Step step{0.5};
  PassRule once = remembered([&step](double value) { return step(value); });
  EXPECT_TRUE(once(0.6));
  EXPECT_FALSE(once(0.4));
  EXPECT_TRUE(once(0.6));
  EXPECT_FALSE(once(0.4));
  EXPECT_EQ(step.calls, 2);
}

// ----------------------------------------------------------------------------
// Points of a grid
// ----------------------------------------------------------------------------
namespace {

// dfxtp_4's setup fall grid in the results of make lib JOBS=8 on commit
// c3ff10d, 11 by 10 with six and five points added
const std::vector<double> setup_fall_1{0.01, 0.03640054945, 0.1325, 0.1838137644, 0.255, 0.3570714214,
                                       0.5,  0.7071067812,  1,      1.25,         1.5};
const std::vector<double> setup_fall_2{0.01,         0.05049752469, 0.255, 0.3570714214, 0.5,
                                       0.6123724357, 0.75,          1,     1.224744871,  1.5};

// Lower grid index of the interval that holds value, inside the grid
size_t cell_of(const std::vector<double> &axis, double value) {
  size_t low = 0;
  while (low + 2 < axis.size() && axis[low + 1] < value) ++low;
  return low;
}

// Grid lines and both midpoints of every interval
std::vector<double> avoided(const std::vector<double> &axis) {
  std::vector<double> points = axis;
  for (size_t i = 0; i + 1 < axis.size(); ++i) {
    points.push_back(std::sqrt(axis[i] * axis[i + 1]));
    points.push_back(0.5 * (axis[i] + axis[i + 1]));
  }
  return points;
}

std::string error_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(UnseenPoints, SetupFallGridOfDfxtp4) {
  auto points = unseen_points(setup_fall_1, setup_fall_2);
  ASSERT_EQ(points.size(), 5u);
  for (size_t k = 0; k < points.size(); ++k) {
    const auto &[related, constrained] = points[k];
    for (int axis = 1; axis <= 2; ++axis) {
      const std::vector<double> &index = axis == 1 ? setup_fall_1 : setup_fall_2;
      double value = axis == 1 ? related : constrained;
      size_t low = cell_of(index, value);
      double width = index[low + 1] - index[low];
      double fraction = (value - index[low]) / width;
      EXPECT_NEAR(fraction, axis == 1 ? 0.7 : 0.65, 1e-12) << k << " " << axis;
      for (double point : avoided(index))
        EXPECT_GE(std::fabs(value - point), 0.05 * width) << k << " " << axis << " " << point;

      // The midpoints of its own interval, 0.15 of it away at least
      double geometric = std::sqrt(index[low] * index[low + 1]);
      double arithmetic = 0.5 * (index[low] + index[low + 1]);
      EXPECT_GE(std::fabs(value - geometric), 0.15 * width - 1e-12) << k << " " << axis;
      EXPECT_GE(std::fabs(value - arithmetic), 0.15 * width - 1e-12) << k << " " << axis;
    }
  }

  // The anchor (0.18, 0.62) lay 3.8 ps and 7.6 ps of slew from the grid point
  // (0.1838, 0.6124); its point lies 0.3 and 0.35 of its cell from it
  EXPECT_NEAR(points[1].first, 0.1325 + 0.7 * (0.1838137644 - 0.1325), 1e-12);
  EXPECT_NEAR(points[1].second, 0.6123724357 + 0.65 * (0.75 - 0.6123724357), 1e-12);
  EXPECT_NEAR(points[4].first, 1.25 + 0.7 * 0.25, 1e-12);
  EXPECT_NEAR(points[4].second, 1.224744871 + 0.65 * (1.5 - 1.224744871), 1e-12);
}

TEST(UnseenPoints, SameCellMovesUpTheRelatedAxis) {
  // The kit's related points on the starting constrained grid: (0.42, 0.09)
  // shares the first cell with (0.02, 0.03) and moves up one, and
  // (1.37, 1.4) shares the top cell with (0.9, 1.1) and, with none above it,
  // moves down one
  auto cells = unseen_cells({0.01, 0.5, 1.5}, {0.01, 0.255, 0.5, 1.0, 1.5});
  ASSERT_EQ(cells.size(), 5u);
  std::vector<std::pair<size_t, size_t>> taken;
  for (const UnseenCell &cell : cells) taken.push_back({cell.related, cell.constrained});
  const std::vector<std::pair<size_t, size_t>> expected{{0, 0}, {0, 2}, {1, 0}, {1, 3}, {0, 3}};
  EXPECT_EQ(taken, expected);

  // Past two held cells, and down from the top past none
  cells = unseen_cells({0.01, 0.5, 0.6, 0.7, 0.8, 1.5}, {0.01, 1.5});
  taken.clear();
  for (const UnseenCell &cell : cells) taken.push_back({cell.related, cell.constrained});
  const std::vector<std::pair<size_t, size_t>> moved{{0, 0}, {1, 0}, {2, 0}, {4, 0}, {3, 0}};
  EXPECT_EQ(taken, moved);

  // The point is placed in the cell it moved to
  auto points = unseen_points({0.01, 0.5, 1.5}, {0.01, 0.255, 0.5, 1.0, 1.5});
  EXPECT_NEAR(points[2].first, 0.5 + 0.7 * 1.0, 1e-12);
  EXPECT_NEAR(points[2].second, 0.01 + 0.65 * 0.245, 1e-12);
}

TEST(UnseenPoints, AnchorsOutsideTheGridTakeTheEndCells) {
  auto cells = unseen_cells({0.05, 0.1, 0.3, 0.6, 1.0, 1.2}, {0.05, 0.5, 1.0, 1.2});
  EXPECT_EQ(cells.front().related, 0u);
  EXPECT_EQ(cells.front().constrained, 0u);
  EXPECT_EQ(cells.back().related, 4u);
  EXPECT_EQ(cells.back().constrained, 2u);
}

TEST(UnseenPoints, ShortOrGarbledIndexFailsNamingIt) {
  const std::vector<double> grid{0.01, 0.255, 0.5, 1.0, 1.5};
  EXPECT_NE(error_of([&] { unseen_points({0.01}, grid); }).find("index_1 has fewer than two points"),
            std::string::npos);
  EXPECT_NE(error_of([&] { unseen_points(grid, {}); }).find("index_2 has fewer than two points"),
            std::string::npos);
  EXPECT_NE(error_of([&] { unseen_points(grid, {0.01, 0.5, 0.5, 1.5}); }).find("index_2 point 2 (0.5) does not increase"),
            std::string::npos);
  EXPECT_NE(error_of([&] { unseen_points({0.01, std::nan(""), 1.5}, grid); }).find("index_1 point 1 is not finite"),
            std::string::npos);

  // One cell cannot hold five points
  EXPECT_NE(error_of([&] { unseen_points({0.01, 1.5}, {0.01, 1.5}); })
                .find("anchor 1 (0.18, 0.62) finds every cell of its column held on a grid of 2 by 2 points"),
            std::string::npos);
}
