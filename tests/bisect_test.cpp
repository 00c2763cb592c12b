// ----------------------------------------------------------------------------
// bisect_test.cpp  bracket sizing, halving counts and bracket errors
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "char/bisect.h"
#include "common/error.h"
#include "liberty/kit_header.h"

using namespace sneakpulse;

namespace {

// A pass rule with its boundary at `at`: values at or above it pass
struct Step {
  double at;
  int calls = 0;
  bool operator()(double value) {
    ++calls;
    return value >= at;
  }
};

Thresholds tt_thresholds() {
  Thresholds thresholds;
  thresholds.slew_lower_rise_pct = 20;
  thresholds.slew_upper_rise_pct = 80;
  thresholds.slew_lower_fall_pct = 20;
  thresholds.slew_upper_fall_pct = 80;
  thresholds.slew_derate = 1;
  return thresholds;
}

std::string message_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  return "";
}

}  // namespace

// ----------------------------------------------------------------------------
// Bracket sizing
// ----------------------------------------------------------------------------
TEST(Bisect, ColdBracketAtTheSmallestSlews) {
  Thresholds thresholds = tt_thresholds();
  double ramp = ramp_full_swing(thresholds, 0.01, true);
  Bracket bracket = cold_bracket(ramp, ramp, 0.3);
  EXPECT_NEAR(bracket.passing, 0.01 / 0.6 * 2 + 0.3, 1e-12);
  EXPECT_NEAR(bracket.failing, -bracket.passing, 1e-12);
  EXPECT_EQ(halvings_for(bracket.width(), SearchLimits().resolution), 13);
}

TEST(Bisect, ColdBracketAtFiveNanosecondSlews) {
  Thresholds thresholds = tt_thresholds();
  double ramp = ramp_full_swing(thresholds, 5, true);
  Bracket bracket = cold_bracket(ramp, ramp, 1.0);
  EXPECT_NEAR(bracket.passing, 5 / 0.6 * 2 + 1.0, 1e-9);
  EXPECT_EQ(halvings_for(bracket.width(), SearchLimits().resolution), 19);

  // A boundary near the wide end is found without doubling
  Step rule{bracket.passing - 0.5};
  SearchResult result = bisect("slow slews", bracket, std::ref(rule));
  EXPECT_EQ(result.doublings, 0);
  EXPECT_LE(result.last.width(), 0.12e-3);
  EXPECT_NEAR(result.value, rule.at, 0.12e-3);
}

TEST(Bisect, ColdBracketRejectsAZeroRamp) {
  EXPECT_THROW(cold_bracket(0, 0.1, 0.3), Error);
  EXPECT_THROW(cold_bracket(0.1, 0.1, -0.3), Error);
}

// ----------------------------------------------------------------------------
// Halvings
// ----------------------------------------------------------------------------
TEST(Bisect, HalvingCountAtAWidthBoundary) {
  double resolution = 0.12e-3;
  double boundary = resolution * 16384;   // 2^14
  EXPECT_EQ(halvings_for(boundary, resolution), 14);
  EXPECT_EQ(halvings_for(boundary * (1 + 1e-9), resolution), 15);
  EXPECT_EQ(halvings_for(2.0, resolution), 15);
  EXPECT_EQ(halvings_for(12.0, resolution), 17);
  EXPECT_EQ(halvings_for(resolution, resolution), 0);
  EXPECT_THROW(halvings_for(0, resolution), Error);
}

TEST(Bisect, FindsTheBoundaryWithinTheResolution) {
  Step rule{0.0123};
  SearchResult result = bisect("plain", {1.0, -1.0}, std::ref(rule));
  EXPECT_GE(result.value, rule.at);
  EXPECT_LE(result.value - rule.at, 0.12e-3);
  EXPECT_EQ(result.runs, 2 + result.halvings);
  EXPECT_EQ(rule.calls, result.runs);
  EXPECT_EQ(result.halvings, halvings_for(2.0, 0.12e-3));
}

// ----------------------------------------------------------------------------
// Doublings and bracket errors
// ----------------------------------------------------------------------------
TEST(Bisect, BothEndsFailWidensThePassingEnd) {
  Step rule{2.5};
  SearchResult result = bisect("wide", {1.0, -1.0}, std::ref(rule));
  EXPECT_EQ(result.doublings, 1);   // passing end moves to 3
  EXPECT_NEAR(result.start.passing, 3.0, 1e-12);
  EXPECT_NEAR(result.value, 2.5, 0.12e-3);
}

TEST(Bisect, BothEndsPassWidensTheFailingEnd) {
  Step rule{-6.0};
  SearchResult result = bisect("low", {1.0, -1.0}, std::ref(rule));
  EXPECT_EQ(result.doublings, 2);   // failing end to -3, then -7
  EXPECT_NEAR(result.value, -6.0, 0.12e-3);
}

TEST(Bisect, EndsThatStillAgreeNameTheArcAndTheBracket) {
  Step rule{100.0};
  std::string message = message_of([&] {
    bisect("arc CLK to D setup_rising rise, point 0.01 0.01", {1.0, -1.0}, std::ref(rule));
  });
  EXPECT_NE(message.find("arc CLK to D setup_rising rise"), std::string::npos) << message;
  EXPECT_NE(message.find("both ends fail after 3 doublings"), std::string::npos) << message;
  EXPECT_NE(message.find("passing end 1 ns, failing end -1 ns"), std::string::npos) << message;
  EXPECT_EQ(rule.calls, 5);
}

TEST(Bisect, ALevelWithNoRaceStops) {
  // A pass rule that never changes its verdict, as a pulse level with no race
  auto always = [](double) { return true; };
  double floor = 1e-3;
  std::string message = message_of([&] {
    bisect("arc CLK min_pulse_width high", {0.5, floor}, always, SearchLimits(), &floor);
  });
  EXPECT_NE(message.find("arc CLK min_pulse_width high"), std::string::npos) << message;
  EXPECT_NE(message.find("no race"), std::string::npos) << message;
}

TEST(Bisect, ReversedVerdictsStopAtOnce) {
  auto reversed = [](double value) { return value < 0.2; };
  std::string message = message_of([&] { bisect("reversed", {1.0, -1.0}, reversed); });
  EXPECT_NE(message.find("the race runs the other way"), std::string::npos) << message;
}

TEST(Bisect, BracketGivenInTheWrongOrder) {
  Step rule{0.0};
  std::string message = message_of([&] { bisect("order", {-1.0, 1.0}, std::ref(rule)); });
  EXPECT_NE(message.find("wrong order"), std::string::npos) << message;
  EXPECT_EQ(rule.calls, 0);
}

TEST(Bisect, FloorHoldsTheFailingEnd) {
  Step rule{0.2};
  double floor = 1e-3;
  EXPECT_THROW(bisect("floor", {1.0, -1.0}, std::ref(rule), SearchLimits(), &floor), Error);
  SearchResult result = bisect("floor", {1.0, floor}, std::ref(rule), SearchLimits(), &floor);
  EXPECT_NEAR(result.value, 0.2, 0.12e-3);
}

// ----------------------------------------------------------------------------
// Warm start
// ----------------------------------------------------------------------------
TEST(Bisect, WarmStartFromANeighbour) {
  Step rule{0.105};
  SearchResult result = bisect_from("warm", 0.1, {1.0, -1.0}, std::ref(rule));
  EXPECT_TRUE(result.warm);
  EXPECT_EQ(result.halvings, halvings_for(0.04, 0.12e-3));
  EXPECT_EQ(result.runs, 2 + result.halvings);
  EXPECT_NEAR(result.value, 0.105, 0.12e-3);
}

TEST(Bisect, WarmBracketWidensOutward) {
  // 0.02 fails, then 0.06, 0.14 and 0.30 are tried as the passing end
  Step rule{0.2};
  SearchResult result = bisect_from("warm widen", 0.0, {1.0, -1.0}, std::ref(rule));
  EXPECT_TRUE(result.warm);
  EXPECT_EQ(result.doublings, 3);
  EXPECT_NEAR(result.start.passing, 0.30, 1e-12);
  EXPECT_EQ(result.runs, 2 + 3 + result.halvings);
  EXPECT_NEAR(result.value, 0.2, 0.12e-3);
}

TEST(Bisect, WarmBracketThatMissesFallsBackToCold) {
  for (double at : {0.5, -0.5}) {
    Step rule{at};
    SearchResult result = bisect_from("warm miss", 0.0, {1.0, -1.0}, std::ref(rule));
    EXPECT_FALSE(result.warm);
    EXPECT_EQ(result.runs, 2 + 3 + 2 + result.halvings);
    EXPECT_EQ(rule.calls, result.runs);
    EXPECT_NEAR(result.value, at, 0.12e-3);
  }
}

TEST(Bisect, WarmAndColdThatBothMissNameTheBracket) {
  Step rule{50.0};
  std::string message = message_of([&] { bisect_from("both miss", 0.0, {1.0, -1.0}, std::ref(rule)); });
  EXPECT_NE(message.find("both miss: both ends fail"), std::string::npos) << message;
}
