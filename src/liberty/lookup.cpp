// ----------------------------------------------------------------------------
// lookup.cpp  bilinear table lookup with OpenSTA's extrapolation
// ----------------------------------------------------------------------------
#include "liberty/lookup.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "common/error.h"

namespace sneakpulse {

namespace {

void check_axis(const std::vector<double> &axis, const char *name) {
  for (size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]))
      throw Error(std::string("table ") + name + " entry " + std::to_string(i + 1) +
                  " is not a finite number");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw Error(std::string("table ") + name + " does not increase at entry " +
                  std::to_string(i + 1));
  }
}

// Interval [i, i + 1] that OpenSTA interpolates in; the end intervals serve
// every point beyond them, so those points are extrapolated
size_t interval(const std::vector<double> &axis, double x) {
  size_t size = axis.size();
  if (size <= 1 || x <= axis.front()) return 0;
  if (x >= axis.back()) return size - 2;
  return static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin()) - 1;
}

}  // namespace

void check_table(const Table2D &table) {
  if (table.index1.empty()) throw Error("table has no index_1 points");
  check_axis(table.index1, "index_1");
  check_axis(table.index2, "index_2");

  if (table.values.size() != table.index1.size())
    throw Error("table has " + std::to_string(table.values.size()) + " value rows for " +
                std::to_string(table.index1.size()) + " index_1 points");
  size_t columns = table.index2.empty() ? 1 : table.index2.size();
  for (size_t i = 0; i < table.values.size(); ++i) {
    if (table.values[i].size() != columns)
      throw Error("table value row " + std::to_string(i + 1) + " holds " +
                  std::to_string(table.values[i].size()) + " entries, expected " +
                  std::to_string(columns));
    for (double value : table.values[i])
      if (!std::isfinite(value))
        throw Error("table value row " + std::to_string(i + 1) +
                    " holds a value that is not finite");
  }
}

double lookup(const Table2D &table, double x1, double x2) {
  check_table(table);
  bool two_axes = !table.index2.empty();
  if (!std::isfinite(x1) || (two_axes && !std::isfinite(x2)))
    throw Error("table lookup point is not finite");

  // An axis of one point leaves the table constant along it
  size_t low1 = 0, high1 = 0, low2 = 0, high2 = 0;
  double fraction1 = 0, fraction2 = 0;
  if (table.index1.size() > 1) {
    low1 = interval(table.index1, x1);
    high1 = low1 + 1;
    fraction1 = (x1 - table.index1[low1]) / (table.index1[high1] - table.index1[low1]);
  }
  if (table.index2.size() > 1) {
    low2 = interval(table.index2, x2);
    high2 = low2 + 1;
    fraction2 = (x2 - table.index2[low2]) / (table.index2[high2] - table.index2[low2]);
  }

  const auto &v = table.values;
  return (1 - fraction1) * (1 - fraction2) * v[low1][low2] +
         fraction1 * (1 - fraction2) * v[high1][low2] +
         fraction1 * fraction2 * v[high1][high2] +
         (1 - fraction1) * fraction2 * v[low1][high2];
}

}  // namespace sneakpulse
