// ----------------------------------------------------------------------------
// unseen.h  table values against direct searches off the grid
// ----------------------------------------------------------------------------
#pragma once

#include <string>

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

// Simulates each value once; a value asked for again gets the verdict found
PassRule remembered(const PassRule &rule);

// The two runs at lookup - bound and lookup + bound decide the point. The
// search then starts from that bracket, which widens by doubling at most 3
// times and then falls back to the cold bracket, so a far miss still ends
// with its error.
UnseenCheck check_unseen_point(const std::string &what, double lookup, const Bracket &cold,
                               const PassRule &rule, double bound = kUnseenBound);

}  // namespace sneakpulse
