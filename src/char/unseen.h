// ----------------------------------------------------------------------------
// unseen.h  table values against direct searches off the grid
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

#include "char/bisect.h"

namespace sneakpulse {

// The specification's bound at points that the grid never saw, ns
constexpr double kUnseenBound = 3e-3;

struct UnseenCheck {
  double lookup = 0;            // ns, the table's value at the point
  double simulated = 0;         // ns, least passing skew found
  bool below_fails = false;     // at lookup - bound
  bool above_passes = false;    // at lookup + bound
  SearchResult search;
  bool passes() const { return below_fails && above_passes; }
  double error() const { return lookup - simulated; }
};

// ----------------------------------------------------------------------------
// Points of a grid
// ----------------------------------------------------------------------------
// Each anchor, (related, constrained) in ns, picks the cell of a grid that
// holds it, and the unseen point is placed in that cell at linear fractions
// of its intervals. Both midpoints of an interval lie at fractions of at
// most 0.5, so a point is 0.15 of its interval from every checked midpoint.
const std::vector<std::pair<double, double>> &unseen_anchors();

constexpr double kUnseenRelatedFraction = 0.7;
constexpr double kUnseenConstrainedFraction = 0.65;

// Lower grid index of a cell on each axis
struct UnseenCell {
  size_t related = 0;
  size_t constrained = 0;
};

// The cell of each anchor, in anchor order. An anchor outside the grid takes
// the nearest end cell. An anchor whose cell an earlier one holds moves up the
// related axis to the next free cell, or from the top to the nearest free one
// below, and a column with no free cell is an error. An axis of fewer than two
// points, or one that is not finite and increasing, is an error.
std::vector<UnseenCell> unseen_cells(const std::vector<double> &index_1,
                                     const std::vector<double> &index_2);

// The points of those cells, (related, constrained) in ns
std::vector<std::pair<double, double>> unseen_points(const std::vector<double> &index_1,
                                                     const std::vector<double> &index_2);

// ----------------------------------------------------------------------------
// Slews of a pulse-width table
// ----------------------------------------------------------------------------
// Slew 0 stands for an ideal clock. The table is looked up there below its
// first row, and the cell is simulated with a clock ramp of 1 ps.
constexpr double kIdealClockRamp = 1e-3;   // ns, full swing

// The specification's bound at points that the fit never saw: 5% of the
// simulated width or 2 ps, whichever is larger
constexpr double kPulseBoundShare = 0.05;
constexpr double kPulseBoundFloor = 2e-3;  // ns
double pulse_bound(double simulated);

// Unseen slews of a pulse-width table, ascending (ns): the ideal clock, half
// the first index point (below the first row, where the refinement never
// searches), 0.7 of every interval of the grid, and 0.1 ns, inside the kit's
// first interval near the bend of the high pulse. An index of fewer than two
// points, or one that is not positive and increasing, is an error.
constexpr double kPulseUnseenFraction = 0.7;
constexpr double kPulseFixedSlew = 0.1;
std::vector<double> pulse_unseen_slews(const std::vector<double> &index);

// ----------------------------------------------------------------------------
// Decision and search
// ----------------------------------------------------------------------------
// Simulates each value once; a value asked for again gets the verdict found
PassRule remembered(const PassRule &rule);

// The two runs at lookup - bound and lookup + bound decide the point. The
// search then starts from that bracket, which widens by doubling at most 3
// times and then falls back to the cold bracket, so a far miss still ends
// with its error.
UnseenCheck check_unseen_point(const std::string &what, double lookup, const Bracket &cold,
                               const PassRule &rule, double bound = kUnseenBound);

}  // namespace sneakpulse
