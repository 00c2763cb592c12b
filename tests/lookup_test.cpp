// ----------------------------------------------------------------------------
// lookup_test.cpp  table lookup inside and outside the grid
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "common/error.h"
#include "liberty/lookup.h"

using namespace sneakpulse;

namespace {

// Corners 1, 4, 5 and 16 all differ, and neither cell is a plane: the cross
// term y00 - y10 - y01 + y11 is 3 in the first cell and 5 in the last
//
//            x2 = 10   20   40
//   x1 = 1        1    3    4
//   x1 = 2        2    7   10
//   x1 = 4        5    8   16
Table2D grid() {
  Table2D table;
  table.index1 = {1, 2, 4};
  table.index2 = {10, 20, 40};
  table.values = {{1, 3, 4}, {2, 7, 10}, {5, 8, 16}};
  return table;
}

std::string error_of(const Table2D &table, double x1 = 1.5, double x2 = 15) {
  try {
    lookup(table, x1, x2);
  } catch (const Error &error) {
    return error.what();
  }
  return "no error";
}

const double tight = 1e-12;

}  // namespace

// ----------------------------------------------------------------------------
// Two axes
// ----------------------------------------------------------------------------
TEST(Lookup, ExactlyOnGridPoints) {
  Table2D table = grid();
  EXPECT_NEAR(lookup(table, 1, 10), 1, tight);
  EXPECT_NEAR(lookup(table, 2, 20), 7, tight);
  EXPECT_NEAR(lookup(table, 4, 10), 5, tight);
  EXPECT_NEAR(lookup(table, 1, 40), 4, tight);
  EXPECT_NEAR(lookup(table, 4, 40), 16, tight);
  EXPECT_NEAR(lookup(table, 2, 40), 10, tight);
}

TEST(Lookup, OffGridInBothAxes) {
  Table2D table = grid();

  // Middle of the first cell: (1 + 3 + 2 + 7) / 4
  EXPECT_NEAR(lookup(table, 1.5, 15), 3.25, tight);

  // First cell at fractions 0.25 (x1) and 0.75 (x2):
  // 0.75 x 0.25 x 1 + 0.25 x 0.25 x 2 + 0.25 x 0.75 x 7 + 0.75 x 0.75 x 3 = 3.3125;
  // swapping the axes would give 2.8125
  EXPECT_NEAR(lookup(table, 1.25, 17.5), 3.3125, tight);
}

TEST(Lookup, LastIntervalOfEachAxis) {
  Table2D table = grid();

  // Last cell at fractions 0.75 (x1) and 0.25 (x2):
  // 0.25 x 0.75 x 7 + 0.75 x 0.75 x 8 + 0.75 x 0.25 x 16 + 0.25 x 0.25 x 10 = 9.4375;
  // swapping the axes would give 10.4375
  EXPECT_NEAR(lookup(table, 3.5, 25), 9.4375, tight);

  // Last x1 interval, first x2 interval: rows 2 and 5 at x2 = 10, 7 and 8 at
  // x2 = 20; at fractions 0.5 and 0.5 the mean of 2, 5, 7, 8
  EXPECT_NEAR(lookup(table, 3, 15), 5.5, tight);

  // First x1 interval, last x2 interval: mean of 3, 4, 7, 10
  EXPECT_NEAR(lookup(table, 1.5, 30), 6, tight);
}

TEST(Lookup, BelowFirstRowIsExtrapolated) {
  Table2D table = grid();

  // x1 = 0 is one interval below the first row (ideal clock). At x2 = 15 the
  // rows are 2 (x1 = 1) and 4.5 (x1 = 2), so 2 - 2.5 = -0.5
  EXPECT_NEAR(lookup(table, 0, 15), -0.5, tight);

  // On a column: 1 - (2 - 1) x 0.5 at x1 = 0.5
  EXPECT_NEAR(lookup(table, 0.5, 10), 0.5, tight);
}

TEST(Lookup, BelowFirstColumnIsExtrapolated) {
  Table2D table = grid();

  // At x1 = 1.5 the columns are 1.5 (x2 = 10) and 5 (x2 = 20), so at x2 = 0
  // the value is 1.5 - 3.5 = -2
  EXPECT_NEAR(lookup(table, 1.5, 0), -2, tight);

  // Below both: at x2 = 0 the first two rows are -1 and -3, so at x1 = 0 it is 1
  EXPECT_NEAR(lookup(table, 0, 0), 1, tight);
}

TEST(Lookup, AboveLastRowAndColumnIsExtrapolated) {
  Table2D table = grid();

  // At x2 = 60 the last two rows give 7 + 2 x 3 = 13 and 8 + 2 x 8 = 24,
  // so at x1 = 6 the value is 13 + 2 x 11 = 35
  EXPECT_NEAR(lookup(table, 6, 60), 35, tight);

  // Above the last row only: 8 + (8 - 7) at x1 = 6, x2 = 20
  EXPECT_NEAR(lookup(table, 6, 20), 9, tight);
}

// ----------------------------------------------------------------------------
// One axis and single points
// ----------------------------------------------------------------------------
TEST(Lookup, OneAxisTable) {
  Table2D table;
  table.index1 = {1, 2, 4};
  table.values = {{1}, {3}, {4}};
  EXPECT_NEAR(lookup(table, 3, 0), 3.5, tight);
  EXPECT_NEAR(lookup(table, 0, 0), -1, tight);
  EXPECT_NEAR(lookup(table, 5, 0), 4.5, tight);
  EXPECT_NEAR(lookup(table, 2, 0), 3, tight);

  // The second coordinate is ignored
  EXPECT_NEAR(lookup(table, 3, 1e9), 3.5, tight);
}

TEST(Lookup, SinglePointAxisIsConstantAlongIt) {
  Table2D row;
  row.index1 = {2};
  row.index2 = {10, 20, 40};
  row.values = {{2, 7, 10}};
  EXPECT_NEAR(lookup(row, 100, 30), 8.5, tight);
  EXPECT_NEAR(lookup(row, -5, 5), -0.5, tight);

  Table2D column;
  column.index1 = {1, 2, 4};
  column.index2 = {20};
  column.values = {{3}, {7}, {8}};
  EXPECT_NEAR(lookup(column, 3, -100), 7.5, tight);
  EXPECT_NEAR(lookup(column, 0, 1000), -1, tight);

  Table2D point;
  point.index1 = {2};
  point.index2 = {20};
  point.values = {{7}};
  EXPECT_NEAR(lookup(point, -1, 100), 7, tight);

  Table2D single;
  single.index1 = {2};
  single.values = {{7}};
  EXPECT_NEAR(lookup(single, 50, 0), 7, tight);
}

// ----------------------------------------------------------------------------
// Garbled tables
// ----------------------------------------------------------------------------
TEST(Lookup, RejectsGarbledTables) {
  Table2D empty;
  EXPECT_NE(error_of(empty).find("no index_1"), std::string::npos);

  Table2D repeated = grid();
  repeated.index1 = {1, 1, 4};
  EXPECT_NE(error_of(repeated).find("index_1 does not increase at entry 2"), std::string::npos);

  Table2D falling = grid();
  falling.index2 = {10, 40, 20};
  EXPECT_NE(error_of(falling).find("index_2 does not increase at entry 3"), std::string::npos);

  Table2D barely = grid();
  barely.index2 = {10, 20, 20.000001};
  EXPECT_NO_THROW(lookup(barely, 1.5, 15));

  Table2D short_row = grid();
  short_row.values[1] = {2, 7};
  EXPECT_NE(error_of(short_row).find("row 2 holds 2 entries, expected 3"), std::string::npos);

  Table2D long_row = grid();
  long_row.values[2] = {5, 8, 16, 20};
  EXPECT_NE(error_of(long_row).find("row 3 holds 4 entries, expected 3"), std::string::npos);

  Table2D missing_row = grid();
  missing_row.values.pop_back();
  EXPECT_NE(error_of(missing_row).find("2 value rows for 3 index_1 points"), std::string::npos);

  Table2D no_values = grid();
  no_values.values.clear();
  EXPECT_NE(error_of(no_values).find("0 value rows"), std::string::npos);

  Table2D one_axis_wide;
  one_axis_wide.index1 = {1, 2};
  one_axis_wide.values = {{1, 2}, {3, 4}};
  EXPECT_NE(error_of(one_axis_wide).find("expected 1"), std::string::npos);

  Table2D not_finite = grid();
  not_finite.values[0][0] = std::nan("");
  EXPECT_NE(error_of(not_finite).find("not finite"), std::string::npos);

  EXPECT_NE(error_of(grid(), std::nan(""), 15).find("not finite"), std::string::npos);
}
