// ----------------------------------------------------------------------------
// measure_test.cpp  measures on synthetic waveforms
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <functional>

#include "char/measure.h"
#include "common/error.h"

using namespace sneakpulse;

namespace {

constexpr double ns = 1e-9;

Waveform ramp(const std::string &name, double start, double end, double from_value,
              double to_value) {
  return Waveform{name, {0, start, end, 10 * ns}, {from_value, from_value, to_value, to_value}};
}

Thresholds kit_thresholds(double derate) {
  Thresholds thresholds;
  thresholds.input_rise_pct = thresholds.input_fall_pct = 50;
  thresholds.output_rise_pct = thresholds.output_fall_pct = 50;
  thresholds.slew_lower_rise_pct = thresholds.slew_lower_fall_pct = 20;
  thresholds.slew_upper_rise_pct = thresholds.slew_upper_fall_pct = 80;
  thresholds.slew_derate = derate;
  return thresholds;
}

std::string message_of(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  return "no error";
}

}  // namespace

// ----------------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------------
TEST(Measure, RisingCrossing) {
  Waveform wave = ramp("v(q)", 1 * ns, 2 * ns, 0, 1.8);
  EXPECT_NEAR(crossing(wave, 0.9, Edge::rise, 0, 10 * ns), 1.5 * ns, 1e-18);
  EXPECT_NEAR(crossing(wave, 0.36, Edge::rise, 0, 10 * ns), 1.2 * ns, 1e-18);
}

TEST(Measure, FallingCrossing) {
  Waveform wave = ramp("v(q)", 3 * ns, 5 * ns, 1.8, 0);
  EXPECT_NEAR(crossing(wave, 0.9, Edge::fall, 0, 10 * ns), 4 * ns, 1e-18);
  EXPECT_THROW(crossing(wave, 0.9, Edge::rise, 0, 10 * ns), Error);
}

TEST(Measure, CrossingJustInsideAndOutsideWindow) {
  Waveform wave = ramp("v(q)", 1 * ns, 2 * ns, 0, 1.8);
  EXPECT_NEAR(crossing(wave, 0.9, Edge::rise, 1.4999 * ns, 10 * ns), 1.5 * ns, 1e-18);
  EXPECT_NEAR(crossing(wave, 0.9, Edge::rise, 0, 1.5001 * ns), 1.5 * ns, 1e-18);
  EXPECT_THROW(crossing(wave, 0.9, Edge::rise, 1.5001 * ns, 10 * ns), Error);
  EXPECT_THROW(crossing(wave, 0.9, Edge::rise, 0, 1.4999 * ns), Error);
}

TEST(Measure, NoCrossingThrowsNamingVector) {
  Waveform wave = ramp("v(q)", 1 * ns, 2 * ns, 0, 0.8);
  std::string message = message_of([&] { crossing(wave, 0.9, Edge::rise, 0, 10 * ns); });
  EXPECT_NE(message.find("v(q)"), std::string::npos) << message;
  EXPECT_NE(message.find("no rising crossing"), std::string::npos) << message;
}

TEST(Measure, NthCrossing) {
  Waveform wave{"v(clk)",
                {0, 1 * ns, 2 * ns, 3 * ns, 4 * ns, 5 * ns, 6 * ns},
                {0, 0, 1.8, 1.8, 0, 0, 1.8}};
  EXPECT_NEAR(crossing(wave, 0.9, Edge::rise, 0, 6 * ns, 2), 5.5 * ns, 1e-18);
  std::string message = message_of([&] { crossing(wave, 0.9, Edge::rise, 0, 6 * ns, 3); });
  EXPECT_NE(message.find("only 2"), std::string::npos) << message;
}

TEST(Measure, WindowOutsideSimulationThrows) {
  Waveform wave = ramp("v(q)", 1 * ns, 2 * ns, 0, 1.8);
  EXPECT_THROW(crossing(wave, 0.9, Edge::rise, 0, 11 * ns), Error);
  EXPECT_THROW(crossing(wave, 0.9, Edge::rise, 3 * ns, 2 * ns), Error);
}

TEST(Measure, GarbledVectorThrows) {
  Waveform unequal{"v(q)", {0, 1 * ns, 2 * ns}, {0, 1}};
  Waveform backwards{"v(q)", {0, 2 * ns, 1 * ns}, {0, 1, 1.8}};
  Waveform empty{"v(q)", {}, {}};
  EXPECT_NE(message_of([&] { crossing(unequal, 0.5, Edge::rise, 0, ns); }).find("v(q)"),
            std::string::npos);
  EXPECT_NE(message_of([&] { crossing(backwards, 0.5, Edge::rise, 0, ns); })
                .find("does not increase"),
            std::string::npos);
  EXPECT_THROW(crossing(empty, 0.5, Edge::rise, 0, ns), Error);
}

// ----------------------------------------------------------------------------
// Delay and transition
// ----------------------------------------------------------------------------
TEST(Measure, DelayBetweenThresholds) {
  Waveform clock = ramp("v(clk)", 1 * ns, 1.2 * ns, 0, 1.8);
  Waveform rising = ramp("v(q)", 1.3 * ns, 1.7 * ns, 0, 1.8);
  Waveform falling = ramp("v(q)", 1.4 * ns, 1.6 * ns, 1.8, 0);
  Thresholds thresholds = kit_thresholds(1.0);
  EXPECT_NEAR(delay(clock, Edge::rise, rising, Edge::rise, 1.8, thresholds, 0, 10 * ns),
              0.4 * ns, 1e-18);
  EXPECT_NEAR(delay(clock, Edge::rise, falling, Edge::fall, 1.8, thresholds, 0, 10 * ns),
              0.4 * ns, 1e-18);
}

TEST(Measure, DelayNeedsOutputAfterInput) {
  Waveform clock = ramp("v(clk)", 3 * ns, 3.2 * ns, 0, 1.8);
  Waveform early = ramp("v(q)", 1 * ns, 2 * ns, 0, 1.8);
  EXPECT_THROW(delay(clock, Edge::rise, early, Edge::rise, 1.8, kit_thresholds(1.0), 0,
                     10 * ns),
               Error);
}

TEST(Measure, TransitionWithDerate) {
  Waveform rising = ramp("v(q)", 3 * ns, 4 * ns, 0, 1.8);
  Waveform falling = ramp("v(q)", 3 * ns, 5 * ns, 1.8, 0);
  EXPECT_NEAR(transition(rising, Edge::rise, 1.8, kit_thresholds(1.0), 0, 10 * ns), 0.6 * ns,
              1e-18);
  EXPECT_NEAR(transition(rising, Edge::rise, 1.8, kit_thresholds(0.75), 0, 10 * ns), 0.8 * ns,
              1e-18);
  EXPECT_NEAR(transition(falling, Edge::fall, 1.8, kit_thresholds(1.0), 0, 10 * ns), 1.2 * ns,
              1e-18);
  EXPECT_NEAR(transition(falling, Edge::fall, 1.8, kit_thresholds(0.75), 0, 10 * ns), 1.6 * ns,
              1e-18);
}

TEST(Measure, TransitionCutByWindowThrows) {
  Waveform rising = ramp("v(q)", 3 * ns, 4 * ns, 0, 1.8);
  EXPECT_THROW(transition(rising, Edge::rise, 1.8, kit_thresholds(1.0), 0, 3.7 * ns), Error);
  Thresholds zero = kit_thresholds(0);
  EXPECT_THROW(transition(rising, Edge::rise, 1.8, zero, 0, 10 * ns), Error);
}

// ----------------------------------------------------------------------------
// Charge
// ----------------------------------------------------------------------------
TEST(Measure, ChargeOfTrianglePulse) {
  // 1 mA peak over 2 ns is 1 pC whole; the middle nanosecond holds 0.75 pC
  Waveform current{"i(vclk)", {0, 1 * ns, 2 * ns, 3 * ns}, {0, 1e-3, 0, 0}};
  EXPECT_NEAR(charge(current, 0, 3 * ns), 1e-12, 1e-24);
  EXPECT_NEAR(charge(current, 0.5 * ns, 1.5 * ns), 0.75e-12, 1e-24);
  EXPECT_NEAR(charge(current, 0.25 * ns, 0.75 * ns), 0.25e-12, 1e-24);
  EXPECT_THROW(charge(current, 0, 4 * ns), Error);
}

TEST(Measure, HeldLevel) {
  Waveform wave = ramp("v(q)", 3 * ns, 4 * ns, 0, 1.8);
  EXPECT_NO_THROW(check_held(wave, 0, 0.018, 0, 3 * ns));
  EXPECT_NO_THROW(check_held(wave, 1.8, 0.018, 3.995 * ns, 10 * ns));
  std::string message = message_of([&] { check_held(wave, 1.8, 0.018, 3.9 * ns, 10 * ns); });
  EXPECT_NE(message.find("v(q)"), std::string::npos) << message;
}

TEST(Measure, SettlingTime) {
  Waveform wave = ramp("v(q)", 3 * ns, 4 * ns, 0, 1.8);
  EXPECT_NEAR(settling_time(wave, 1.8, 0.018, 2 * ns, 10 * ns), 3.99 * ns, 1e-18);
  EXPECT_NEAR(settling_time(wave, 1.8, 0.018, 3.995 * ns, 10 * ns), 3.995 * ns, 1e-18);
  EXPECT_NEAR(settling_time(wave, 0, 0.018, 0, 2 * ns), 0, 1e-18);
  std::string message = message_of([&] { settling_time(wave, 1.8, 0.018, 2 * ns, 3.9 * ns); });
  EXPECT_NE(message.find("has not settled"), std::string::npos) << message;
}
