// ----------------------------------------------------------------------------
// unseen_test.cpp  unseen-point decision and search on a stub pass rule
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>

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
