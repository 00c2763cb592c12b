// ----------------------------------------------------------------------------
// unseen.cpp  table values against direct searches off the grid
// ----------------------------------------------------------------------------
#include "char/unseen.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <memory>
#include <set>

#include "common/error.h"

namespace sneakpulse {

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

void check_index(const std::vector<double> &index, const std::string &name) {
  if (index.size() < 2)
    throw Error("unseen points: " + name + " has fewer than two points, and a cell needs an interval on "
                "each axis");
  for (size_t i = 0; i < index.size(); ++i) {
    if (!std::isfinite(index[i]))
      throw Error("unseen points: " + name + " point " + std::to_string(i) + " is not finite");
    if (i && !(index[i] > index[i - 1]))
      throw Error("unseen points: " + name + " point " + std::to_string(i) + " (" + number(index[i]) +
                  ") does not increase");
  }
}

// Lower grid index of the interval that holds value
size_t interval_of(const std::vector<double> &index, double value) {
  size_t low = 0;
  while (low + 2 < index.size() && index[low + 1] <= value) ++low;
  return low;
}

double at_fraction(const std::vector<double> &index, size_t low, double fraction) {
  return index[low] + fraction * (index[low + 1] - index[low]);
}

}  // namespace

const std::vector<std::pair<double, double>> &unseen_anchors() {
  static const std::vector<std::pair<double, double>> anchors{
      {0.02, 0.03}, {0.18, 0.62}, {0.42, 0.09}, {0.9, 1.1}, {1.37, 1.4}};
  return anchors;
}

std::vector<UnseenCell> unseen_cells(const std::vector<double> &index_1,
                                     const std::vector<double> &index_2) {
  check_index(index_1, "index_1");
  check_index(index_2, "index_2");
  size_t cells_1 = index_1.size() - 1;

  std::vector<UnseenCell> cells;
  std::set<std::pair<size_t, size_t>> held;
  const auto &anchors = unseen_anchors();
  for (size_t k = 0; k < anchors.size(); ++k) {
    size_t own = interval_of(index_1, anchors[k].first);
    size_t column = interval_of(index_2, anchors[k].second);

    // Own cell, then up the related axis, then down from it
    std::vector<size_t> order;
    for (size_t i = own; i < cells_1; ++i) order.push_back(i);
    for (size_t i = own; i-- > 0;) order.push_back(i);
    bool placed = false;
    for (size_t i : order) {
      if (held.count({i, column})) continue;
      held.insert({i, column});
      cells.push_back({i, column});
      placed = true;
      break;
    }
    if (!placed)
      throw Error("unseen points: anchor " + std::to_string(k) + " (" + number(anchors[k].first) + ", " +
                  number(anchors[k].second) + ") finds every cell of its column held on a grid of " +
                  std::to_string(index_1.size()) + " by " + std::to_string(index_2.size()) + " points");
  }
  return cells;
}

std::vector<std::pair<double, double>> unseen_points(const std::vector<double> &index_1,
                                                     const std::vector<double> &index_2) {
  std::vector<std::pair<double, double>> points;
  for (const UnseenCell &cell : unseen_cells(index_1, index_2))
    points.push_back({at_fraction(index_1, cell.related, kUnseenRelatedFraction),
                      at_fraction(index_2, cell.constrained, kUnseenConstrainedFraction)});
  return points;
}

double pulse_bound(double simulated) {
  return std::max(kPulseBoundShare * std::fabs(simulated), kPulseBoundFloor);
}

std::vector<double> pulse_unseen_slews(const std::vector<double> &index) {
  if (index.size() < 2)
    throw Error("pulse-width unseen points: the index has fewer than two points, so it has no interval");
  for (size_t i = 0; i < index.size(); ++i) {
    if (!(index[i] > 0) || !std::isfinite(index[i]))
      throw Error("pulse-width unseen points: index point " + std::to_string(i) + " (" + number(index[i]) +
                  ") is not a positive number");
    if (i && !(index[i] > index[i - 1]))
      throw Error("pulse-width unseen points: index point " + std::to_string(i) + " (" + number(index[i]) +
                  ") does not increase");
  }
  std::vector<double> slews{0, index.front() / 2, kPulseFixedSlew};
  for (size_t i = 0; i + 1 < index.size(); ++i)
    slews.push_back(index[i] + kPulseUnseenFraction * (index[i + 1] - index[i]));
  std::sort(slews.begin(), slews.end());
  std::vector<double> distinct;
  for (double slew : slews) {
    double last = distinct.empty() ? -1 : distinct.back();
    if (std::fabs(slew - last) > 1e-9 * std::max(std::fabs(slew), std::fabs(last))) distinct.push_back(slew);
  }
  return distinct;
}

PassRule remembered(const PassRule &rule) {
  auto verdicts = std::make_shared<std::map<double, bool>>();
  return [rule, verdicts](double value) {
    auto found = verdicts->find(value);
    if (found != verdicts->end()) return found->second;
    bool passes = rule(value);
    verdicts->emplace(value, passes);
    return passes;
  };
}

UnseenCheck check_unseen_point(const std::string &what, double lookup, const Bracket &cold,
                               const PassRule &rule, double bound) {
  if (!std::isfinite(lookup)) throw Error(what + ": the table's value is not finite");
  if (!(bound > 0) || !std::isfinite(bound)) throw Error(what + ": the bound is not positive");
  if (!(cold.passing > cold.failing) || !std::isfinite(cold.passing) || !std::isfinite(cold.failing))
    throw Error(what + ": the cold bracket's passing end must lie above its failing end");

  // Decision first; the search asks for both ends again and is given them
  PassRule once = remembered(rule);
  UnseenCheck check;
  check.lookup = lookup;
  check.above_passes = once(lookup + bound);
  check.below_fails = !once(lookup - bound);

  SearchLimits limits;
  limits.warm_half_width = bound;
  check.search = bisect_from(what, lookup, cold, once, limits);
  check.simulated = check.search.value;
  return check;
}

}  // namespace sneakpulse
