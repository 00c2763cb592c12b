// ----------------------------------------------------------------------------
// step_check_test.cpp  half-step comparison and its bounds
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "char/spice_worker.h"
#include "char/step_check.h"
#include "common/error.h"

using namespace sneakpulse;

// ----------------------------------------------------------------------------
// One figure
// ----------------------------------------------------------------------------
TEST(StepCheck, FloorHoldsSmallTimes) {
  // 10 ps: 0.5% is 0.05 ps, so the 0.1 ps floor is the bound
  EXPECT_DOUBLE_EQ(judge_step("t", 0.0101, 0.01, kTimeStepBound).bound, 1e-4);
  EXPECT_TRUE(judge_step("t", 0.01 + 0.99e-4, 0.01, kTimeStepBound).passes());
  EXPECT_FALSE(judge_step("t", 0.01 + 1.01e-4, 0.01, kTimeStepBound).passes());
}

TEST(StepCheck, ShareHoldsLargeTimes) {
  // 1 ns: 0.5% is 5 ps
  EXPECT_DOUBLE_EQ(judge_step("t", 1.0, 1.0, kTimeStepBound).bound, 0.005);
  EXPECT_TRUE(judge_step("t", 1.0049, 1.0, kTimeStepBound).passes());
  EXPECT_FALSE(judge_step("t", 1.0051, 1.0, kTimeStepBound).passes());
}

TEST(StepCheck, EitherSideOfHalvedValue) {
  EXPECT_FALSE(judge_step("t", 1.0051, 1.0, kTimeStepBound).passes());
  EXPECT_FALSE(judge_step("t", 0.9949, 1.0, kTimeStepBound).passes());
  EXPECT_TRUE(judge_step("t", 0.9951, 1.0, kTimeStepBound).passes());
  EXPECT_NEAR(judge_step("t", 0.9949, 1.0, kTimeStepBound).change(), 0.0051, 1e-12);
}

TEST(StepCheck, CapacitanceHasNoFloor) {
  EXPECT_TRUE(judge_step("c", 0.0020099, 0.002, kCapacitanceStepBound).passes());
  EXPECT_FALSE(judge_step("c", 0.0020101, 0.002, kCapacitanceStepBound).passes());
  EXPECT_TRUE(judge_step("c", 0, 0, kCapacitanceStepBound).passes());
  EXPECT_FALSE(judge_step("c", 1e-9, 0, kCapacitanceStepBound).passes());
}

TEST(StepCheck, GarbledValuesThrow) {
  double not_a_number = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(judge_step("t", not_a_number, 1.0, kTimeStepBound), Error);
  EXPECT_THROW(judge_step("t", 1.0, HUGE_VAL, kTimeStepBound), Error);
  EXPECT_THROW(judge_step("t", 1.0, 1.0, StepBound{-0.005, 0}), Error);
  EXPECT_THROW(judge_step("t", 1.0, 1.0, StepBound{0.005, -1e-4}), Error);
}

// ----------------------------------------------------------------------------
// A set of figures
// ----------------------------------------------------------------------------
TEST(StepCheck, WorstIsLargestShareOfBoundInEitherOrder) {
  // 0.08 ps of 0.1 ps against 4 ps of 5 ps: the first is worse in share
  StepFigure small = judge_step("small", 0.01008, 0.01, kTimeStepBound);
  StepFigure large = judge_step("large", 1.004, 1.0, kTimeStepBound);
  StepCheck forward{"", {small, large}};
  StepCheck backward{"", {large, small}};
  EXPECT_EQ(forward.worst().name, "small");
  EXPECT_EQ(backward.worst().name, "small");
  EXPECT_TRUE(forward.misses().empty());
}

TEST(StepCheck, MissesListEveryFigurePastItsBound) {
  StepCheck check{"", {judge_step("a", 1.0051, 1.0, kTimeStepBound),
                       judge_step("b", 1.0049, 1.0, kTimeStepBound),
                       judge_step("c", 0.0102, 0.01, kTimeStepBound)}};
  ASSERT_EQ(check.misses().size(), 2u);
  EXPECT_EQ(check.misses()[0].name, "a");
  EXPECT_EQ(check.misses()[1].name, "c");
  EXPECT_EQ(check.worst().name, "c");
}

TEST(StepCheck, MissTextNamesCountAndWorst) {
  StepCheck passing{"max step 2e-11 s", {judge_step("a", 1.0049, 1.0, kTimeStepBound)}};
  EXPECT_EQ(step_miss_text(passing, "ps"), "");
  StepCheck missing{"max step 2e-11 s", {judge_step("a", 1.0051, 1.0, kTimeStepBound),
                                         judge_step("c", 0.0102, 0.01, kTimeStepBound)}};
  EXPECT_EQ(step_miss_text(missing, "ps"),
            "2 figures move at half the step (max step 2e-11 s), worst c by 0.2 ps against 0.1 ps");
}

TEST(StepCheck, NoFiguresThrows) {
  StepCheck empty;
  EXPECT_THROW(empty.worst(), Error);
  EXPECT_THROW(step_check_dict(empty), Error);
  EXPECT_EQ(step_miss_text(empty, "ps"), "");
}

TEST(StepCheck, DictNamesWorstAndMisses) {
  StepCheck check{"max step 1e-11 s", {judge_step("cell_rise at 0.01 ns 0.0005 pF", 0.2721,
                                                  0.2719, kTimeStepBound)}};
  std::string text = step_check_dict(check);
  EXPECT_NE(text.find("control {max step 1e-11 s}"), std::string::npos) << text;
  EXPECT_NE(text.find("worst {{cell_rise at 0.01 ns 0.0005 pF} change 0.0002 bound 0.0013"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("misses 0"), std::string::npos) << text;
}

// ----------------------------------------------------------------------------
// Step control
// ----------------------------------------------------------------------------
TEST(StepCheck, HalvedControlHalvesStepAndCutsTolerancesByEight) {
  StepControl step;
  StepControl half = step.halved();
  EXPECT_DOUBLE_EQ(half.max_step, step.max_step / 2);
  EXPECT_DOUBLE_EQ(half.trtol, step.trtol / 8);
  EXPECT_DOUBLE_EQ(half.chgtol, step.chgtol / 8);
  EXPECT_DOUBLE_EQ(half.reltol, step.reltol);
}
