// ----------------------------------------------------------------------------
// refine.h  table measurement with midpoint refinement
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "common/table.h"

namespace sneakpulse {

// Values of every table at one point, by table name
using PointValues = std::map<std::string, double>;
using PointMeasure = std::function<PointValues(double x1, double x2)>;

// Called after every new point with the points measured or decided and those
// planned but not done yet (grid and midpoints of the present grid)
using RefineProgress = std::function<void(int done, int left)>;

// Decides a midpoint without measuring it where it can: no values when every
// table lies within its bound of the lookup, else the values measured. Only
// for absolute bounds (RefineLimits::relative zero).
using PointCheck = std::function<std::optional<PointValues>(
    double x1, double x2, const PointValues &lookup, const PointValues &bound)>;

// A total of added points bounds a table's run time; without one, the
// per-axis limit alone applies
struct RefineLimits {
  int max_added_per_axis = 4;
  std::optional<int> max_added_total;
  double relative = 0.05;   // share of the simulated value
  double floor = 0.002;     // in table units (2 ps in ns)
};

struct RefineError {
  double error = 0;         // |lookup - simulated|, table units
  double bound = 0;
  double simulated = 0;
  double x1 = 0;
  double x2 = 0;
};

// One index point added, with the miss that asked for it
struct RefineStep {
  int axis = 0;
  double value = 0;
  std::string table;
  RefineError miss;
};

struct RefineResult {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::map<std::string, Table2D> tables;
  std::vector<double> added_1;              // in the order added
  std::vector<double> added_2;
  std::vector<RefineStep> steps;
  int checked = 0;                          // midpoints simulated
  int measured = 0;                         // every call of the measure
  int decided = 0;                          // midpoints found within bound unmeasured
  std::map<std::string, RefineError> worst; // largest error over bound, final grid
  std::vector<std::string> misses;          // tables whose worst exceeds its bound
};

// Measures the whole grid, then checks the geometric and arithmetic midpoint
// of every interval (on each grid line of the other axis, and at cell
// centres) against lookup. A miss adds its off-grid coordinate as an index
// point, worst miss first, up to the per-axis and total limits.
//
// With below, the point x1 = below on each grid line of axis 2, which lies
// below the first index_1 entry and is looked up there by extrapolation from
// the first interval, is held to the same bound. Its miss adds the geometric
// midpoint of the first interval of axis 1, which moves the extrapolated
// slope toward the first row.
RefineResult measure_and_refine(const std::vector<double> &index_1,
                                const std::vector<double> &index_2,
                                const std::vector<std::string> &names,
                                const PointMeasure &measure, const RefineLimits &limits,
                                const RefineProgress &progress = nullptr,
                                const PointCheck &check = nullptr,
                                std::optional<double> below = std::nullopt);

}  // namespace sneakpulse
