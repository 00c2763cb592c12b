// ----------------------------------------------------------------------------
// bisect.cpp  bounded bisection of a pass rule
// ----------------------------------------------------------------------------
#include "char/bisect.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.h"

namespace sneakpulse {

namespace {

std::string ns(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g ns", value);
  return text;
}

std::string bracket_text(const Bracket &bracket) {
  return "bracket passing end " + ns(bracket.passing) + ", failing end " + ns(bracket.failing);
}

void check_limits(const std::string &what, const SearchLimits &limits) {
  if (limits.max_doublings < 0 || !(limits.resolution > 0) || !(limits.warm_half_width > 0))
    throw Error(what + ": search limits must be positive");
}

// Halvings of a bracket whose ends straddle
void halve(Bracket bracket, const PassRule &passes, const SearchLimits &limits,
           SearchResult &result) {
  result.start = bracket;
  result.halvings = halvings_for(bracket.width(), limits.resolution);
  for (int i = 0; i < result.halvings; ++i) {
    double middle = 0.5 * (bracket.passing + bracket.failing);
    if (passes(middle))
      bracket.passing = middle;
    else
      bracket.failing = middle;
    ++result.runs;
  }
  result.last = bracket;
  result.value = bracket.passing;
}

}  // namespace

Bracket cold_bracket(double clock_ramp, double data_ramp, double reference) {
  for (double value : {clock_ramp, data_ramp, reference})
    if (!(value > 0) || !std::isfinite(value))
      throw Error("bracket sizing: " + ns(value) + " is not a positive time");
  double half = clock_ramp + data_ramp + reference;
  return {half, -half};
}

int halvings_for(double width, double resolution) {
  if (!(width > 0) || !std::isfinite(width) || !(resolution > 0))
    throw Error("halving count: width " + ns(width) + " or resolution " + ns(resolution) +
                " is not positive");
  int count = 0;
  while (width > resolution) {
    width /= 2;
    ++count;
  }
  return count;
}

namespace {

// Simulates both ends and widens a bracket whose ends agree; false when they
// still agree after the doublings. Reversed verdicts throw.
bool straddle(const std::string &what, Bracket &bracket, const PassRule &passes,
              const SearchLimits &limits, const double *floor, SearchResult &result,
              std::string &agreement) {
  const Bracket given = bracket;
  bool high = passes(bracket.passing);
  bool low = passes(bracket.failing);
  result.runs += 2;
  int doublings = 0;
  while (high == low) {
    if (doublings == limits.max_doublings) {
      agreement = std::string("both ends ") + (high ? "pass" : "fail") + " after " +
                  std::to_string(doublings) + " doublings of the " + bracket_text(given) +
                  " (last " + bracket_text(bracket) + "), so the search has no race to find";
      return false;
    }
    double width = bracket.width();
    if (high) {
      double moved = bracket.passing - 2 * width;
      if (floor && moved < *floor) moved = *floor;
      if (!(moved < bracket.failing)) {
        agreement = "both ends pass and the failing end of the " + bracket_text(bracket) +
                    " cannot move below " + ns(*floor) + ", so the search has no race to find";
        return false;
      }
      bracket.failing = moved;
      low = passes(bracket.failing);
    } else {
      bracket.passing = bracket.failing + 2 * width;
      high = passes(bracket.passing);
    }
    ++result.runs;
    ++doublings;
    ++result.doublings;
  }
  if (!high && low)
    throw Error(what + ": the passing end fails and the failing end passes in the " +
                bracket_text(bracket) + ", so the race runs the other way");
  return true;
}

void check_bracket(const std::string &what, const Bracket &bracket, const double *floor) {
  if (!std::isfinite(bracket.passing) || !std::isfinite(bracket.failing))
    throw Error(what + ": " + bracket_text(bracket) + " is not finite");
  if (!(bracket.passing > bracket.failing))
    throw Error(what + ": " + bracket_text(bracket) +
                " is given in the wrong order; the passing end must lie above the failing end");
  if (floor && bracket.failing < *floor)
    throw Error(what + ": " + bracket_text(bracket) + " reaches below " + ns(*floor));
}

}  // namespace

SearchResult bisect(const std::string &what, Bracket bracket, const PassRule &passes,
                    const SearchLimits &limits, const double *floor) {
  check_limits(what, limits);
  check_bracket(what, bracket, floor);
  SearchResult result;
  std::string agreement;
  if (!straddle(what, bracket, passes, limits, floor, result, agreement))
    throw Error(what + ": " + agreement);
  halve(bracket, passes, limits, result);
  return result;
}

// The warm bracket widens outward as a cold one does; only when it still does
// not straddle is the cold bracket simulated
SearchResult bisect_from(const std::string &what, double neighbour, Bracket cold,
                         const PassRule &passes, const SearchLimits &limits,
                         const double *floor) {
  check_limits(what, limits);
  check_bracket(what, cold, floor);
  if (!std::isfinite(neighbour)) throw Error(what + ": neighbour's answer is not finite");
  SearchResult result;
  std::string agreement;
  Bracket warm{neighbour + limits.warm_half_width, neighbour - limits.warm_half_width};
  if (floor) warm.failing = std::max(warm.failing, *floor);
  if (warm.passing > warm.failing &&
      straddle(what, warm, passes, limits, floor, result, agreement)) {
    result.warm = true;
    halve(warm, passes, limits, result);
    return result;
  }
  if (!straddle(what, cold, passes, limits, floor, result, agreement))
    throw Error(what + ": " + agreement);
  halve(cold, passes, limits, result);
  return result;
}

}  // namespace sneakpulse
