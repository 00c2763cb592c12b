// ----------------------------------------------------------------------------
// bisect.h  bounded bisection of a pass rule
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>

namespace sneakpulse {

// A larger skew or a wider pulse passes, so the passing end lies above the
// failing end. Values are in ns.
struct Bracket {
  double passing = 0;
  double failing = 0;
  double width() const { return passing - failing; }
};

struct SearchLimits {
  int max_doublings = 3;
  double resolution = 0.12e-3;      // ns, widest last interval
  double warm_half_width = 0.020;   // ns, around a solved neighbour
};

// Half-width of a cold bracket: clock ramp plus data ramp plus the reference
// clock-to-Q, each side of zero skew (all full swings, ns)
Bracket cold_bracket(double clock_ramp, double data_ramp, double reference);

// Halvings that bring width down to at most resolution
int halvings_for(double width, double resolution);

// true when the point passes; one transient a call
using PassRule = std::function<bool(double value)>;

struct SearchResult {
  double value = 0;             // least passing value found, ns
  Bracket start;                // the bracket whose ends straddled
  Bracket last;                 // final interval
  int doublings = 0;
  int halvings = 0;
  int runs = 0;                 // pass-rule calls
  bool warm = false;            // solved from the warm bracket
};

// Simulates both ends first. Ends that agree widen the bracket by moving the
// wrong end away until the width has doubled, at most max_doublings times;
// ends that still agree, reversed verdicts or a bracket given in the wrong
// order throw an Error naming `what` and the bracket. With a floor, the
// failing end is never moved below it (a pulse has no negative width).
SearchResult bisect(const std::string &what, Bracket bracket, const PassRule &passes,
                    const SearchLimits &limits = SearchLimits(), const double *floor = nullptr);

// Tries +/- warm_half_width around a neighbour's answer first and widens it
// as a cold bracket is widened; ends that still do not straddle fall back to
// the cold bracket. Every run is counted.
SearchResult bisect_from(const std::string &what, double neighbour, Bracket cold,
                         const PassRule &passes, const SearchLimits &limits = SearchLimits(),
                         const double *floor = nullptr);

}  // namespace sneakpulse
