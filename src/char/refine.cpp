// ----------------------------------------------------------------------------
// refine.cpp  table measurement with midpoint refinement
// ----------------------------------------------------------------------------
#include "char/refine.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <utility>

#include "common/error.h"
#include "liberty/lookup.h"

namespace sneakpulse {

namespace {

using Key = std::pair<double, double>;

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

void check_axis(const std::vector<double> &axis, int number_of_axis) {
  std::string name = "index_" + std::to_string(number_of_axis);
  if (axis.empty()) throw Error(name + " is empty");
  for (size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]) || !(axis[i] > 0))
      throw Error(name + " entry " + std::to_string(i + 1) + " (" + number(axis[i]) +
                  ") is not a positive number, so it has no geometric midpoint");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw Error(name + " does not increase at entry " + std::to_string(i + 1));
  }
}

double midpoint(double low, double high, int kind) {
  return kind == 0 ? std::sqrt(low * high) : 0.5 * (low + high);
}

struct Midpoint {
  double x1;
  double x2;
  bool off1;
  bool off2;
  int kind;         // 0 geometric, 1 arithmetic
  size_t low1;      // lower grid index of the interval on each off axis
  size_t low2;
};

std::vector<Midpoint> midpoints(const std::vector<double> &axis1,
                                const std::vector<double> &axis2) {
  std::vector<Midpoint> points;
  for (int kind = 0; kind < 2; ++kind) {
    for (size_t i = 0; i + 1 < axis1.size(); ++i)
      for (size_t j = 0; j < axis2.size(); ++j)
        points.push_back({midpoint(axis1[i], axis1[i + 1], kind), axis2[j], true, false, kind, i, j});
    for (size_t j = 0; j + 1 < axis2.size(); ++j)
      for (size_t i = 0; i < axis1.size(); ++i)
        points.push_back({axis1[i], midpoint(axis2[j], axis2[j + 1], kind), false, true, kind, i, j});
    for (size_t i = 0; i + 1 < axis1.size(); ++i)
      for (size_t j = 0; j + 1 < axis2.size(); ++j)
        points.push_back({midpoint(axis1[i], axis1[i + 1], kind),
                          midpoint(axis2[j], axis2[j + 1], kind), true, true, kind, i, j});
  }
  return points;
}

struct Verdict {
  double ratio = 0;    // error over bound, worst table
  std::string table;
  RefineError error;
};

class Refiner {
 public:
  Refiner(const std::vector<std::string> &names, const PointMeasure &measure,
          const RefineLimits &limits, const RefineProgress &progress, const PointCheck &check,
          RefineResult &result)
      : names_(names), measure_(measure), limits_(limits), progress_(progress), check_(check),
        result_(result) {}

  // Grid and midpoints of the present grid
  void plan() {
    planned_.clear();
    for (double x1 : result_.index_1)
      for (double x2 : result_.index_2) planned_.insert({x1, x2});
    for (const Midpoint &point : midpoints(result_.index_1, result_.index_2))
      planned_.insert({point.x1, point.x2});
  }

  const PointValues &at(double x1, double x2) {
    Key key{x1, x2};
    auto found = cache_.find(key);
    if (found != cache_.end()) return found->second;

    return keep(key, measure_(x1, x2));
  }

  // A measured point, checked and cached
  const PointValues &keep(const Key &key, PointValues values) {
    double x1 = key.first;
    double x2 = key.second;
    ++result_.measured;
    planned_.insert(key);
    for (const std::string &name : names_) {
      auto value = values.find(name);
      if (value == values.end())
        throw Error("measure at " + number(x1) + ", " + number(x2) + " gave no " + name);
      if (!std::isfinite(value->second))
        throw Error("measure at " + number(x1) + ", " + number(x2) + " gave " + name +
                    " that is not finite");
    }
    const PointValues &kept = cache_.emplace(key, std::move(values)).first->second;
    report();
    return kept;
  }

  void report() const {
    if (!progress_) return;
    int left = 0;
    for (const Key &point : planned_) left += cache_.count(point) || decided_.count(point) ? 0 : 1;
    progress_(result_.measured + result_.decided, left);
  }

  void build_tables() {
    for (const std::string &name : names_) {
      Table2D &table = result_.tables[name];
      table.index1 = result_.index_1;
      table.index2 = result_.index_2;
      table.values.assign(result_.index_1.size(), std::vector<double>(result_.index_2.size()));
      for (size_t i = 0; i < result_.index_1.size(); ++i)
        for (size_t j = 0; j < result_.index_2.size(); ++j)
          table.values[i][j] = at(result_.index_1[i], result_.index_2[j]).at(name);
    }
  }

  // Worst table at a midpoint; every table is also kept for the final report
  Verdict judge(double x1, double x2, std::map<std::string, RefineError> *worst,
                std::map<std::string, double> *worst_ratio) {
    checked_.insert({x1, x2});
    if (check_ && !cache_.count({x1, x2}) && decide(x1, x2)) return Verdict();
    const PointValues &values = at(x1, x2);
    Verdict verdict;
    for (const std::string &name : names_) {
      double simulated = values.at(name);
      double error = std::fabs(lookup(result_.tables.at(name), x1, x2) - simulated);
      double bound = std::max(limits_.relative * std::fabs(simulated), limits_.floor);
      double ratio = error / bound;
      RefineError entry{error, bound, simulated, x1, x2};
      if (worst && (!worst_ratio->count(name) || ratio > worst_ratio->at(name))) {
        (*worst_ratio)[name] = ratio;
        (*worst)[name] = entry;
      }
      if (verdict.table.empty() || ratio > verdict.ratio) {
        verdict.ratio = ratio;
        verdict.table = name;
        verdict.error = entry;
      }
    }
    return verdict;
  }

  // True when the check finds every table within bound. A decision holds as
  // long as the lookup at the point is the same.
  bool decide(double x1, double x2) {
    Key key{x1, x2};
    PointValues predicted, bound;
    for (const std::string &name : names_) {
      predicted[name] = lookup(result_.tables.at(name), x1, x2);
      bound[name] = limits_.floor;
    }
    auto decided = decided_.find(key);
    if (decided != decided_.end() && decided->second == predicted) return true;
    std::optional<PointValues> values = check_(x1, x2, predicted, bound);
    if (values) {
      keep(key, std::move(*values));
      return false;
    }
    bool first = !decided_.count(key);
    decided_[key] = predicted;
    if (first) ++result_.decided;
    report();
    return true;
  }

  void add(int axis, double value) {
    std::vector<double> &index = axis == 1 ? result_.index_1 : result_.index_2;
    index.insert(std::upper_bound(index.begin(), index.end(), value), value);
    (axis == 1 ? result_.added_1 : result_.added_2).push_back(value);
    plan();
    build_tables();
  }

  int checked() const { return static_cast<int>(checked_.size()); }

 private:
  const std::vector<std::string> &names_;
  const PointMeasure &measure_;
  const RefineLimits &limits_;
  const RefineProgress &progress_;
  const PointCheck &check_;
  RefineResult &result_;
  std::map<Key, PointValues> cache_;
  std::set<Key> planned_;
  std::set<Key> checked_;
  std::map<Key, PointValues> decided_;
};

struct Candidate {
  double ratio;
  bool centre;
  size_t order;
  int axis;
  double value;
  Verdict verdict;
};

}  // namespace

RefineResult measure_and_refine(const std::vector<double> &index_1,
                                const std::vector<double> &index_2,
                                const std::vector<std::string> &names,
                                const PointMeasure &measure, const RefineLimits &limits,
                                const RefineProgress &progress,
                                const PointCheck &check,
                                std::optional<double> below) {
  check_axis(index_1, 1);
  check_axis(index_2, 2);
  if (below && (!std::isfinite(*below) || !(*below < index_1.front()) || index_1.size() < 2))
    throw Error("the point below the first row (" + number(*below) + ") must lie below index_1 entry 1 (" +
                number(index_1.front()) + ") of an axis of two points or more");
  if (names.empty()) throw Error("no table names to measure");
  if (limits.max_added_per_axis < 0 || (limits.max_added_total && *limits.max_added_total < 0) ||
      !(limits.relative >= 0) || !(limits.floor >= 0))
    throw Error("refinement limits are negative");
  if (check && limits.relative != 0)
    throw Error("a midpoint check needs an absolute bound, and the relative one is not zero");

  RefineResult result;
  result.index_1 = index_1;
  result.index_2 = index_2;
  Refiner refiner(names, measure, limits, progress, check, result);
  refiner.plan();
  refiner.build_tables();

  std::map<std::string, RefineError> worst;
  std::map<std::string, double> worst_ratio;
  for (;;) {
    worst.clear();
    worst_ratio.clear();
    std::vector<Midpoint> points = midpoints(result.index_1, result.index_2);
    std::vector<Verdict> verdicts;
    for (const Midpoint &point : points)
      verdicts.push_back(refiner.judge(point.x1, point.x2, &worst, &worst_ratio));
    std::vector<Verdict> below_verdicts;
    if (below)
      for (double x2 : result.index_2) below_verdicts.push_back(refiner.judge(*below, x2, &worst, &worst_ratio));

    int added[3] = {0, static_cast<int>(result.added_1.size()),
                    static_cast<int>(result.added_2.size())};
    if (limits.max_added_total && added[1] + added[2] >= *limits.max_added_total) break;
    std::vector<Candidate> candidates;
    for (size_t k = 0; k < points.size(); ++k) {
      const Midpoint &point = points[k];
      if (!(verdicts[k].ratio > 1)) continue;

      // A cell centre lies off both axes; its miss goes to the axis whose
      // own edge midpoints of the same cell miss more
      int axis = point.off1 ? 1 : 2;
      if (point.off1 && point.off2) {
        double along1 = std::max(
            refiner.judge(point.x1, result.index_2[point.low2], nullptr, nullptr).ratio,
            refiner.judge(point.x1, result.index_2[point.low2 + 1], nullptr, nullptr).ratio);
        double along2 = std::max(
            refiner.judge(result.index_1[point.low1], point.x2, nullptr, nullptr).ratio,
            refiner.judge(result.index_1[point.low1 + 1], point.x2, nullptr, nullptr).ratio);
        axis = along2 > along1 ? 2 : 1;
      }
      if (added[axis] >= limits.max_added_per_axis) continue;
      candidates.push_back({verdicts[k].ratio, point.off1 && point.off2, k, axis,
                            axis == 1 ? point.x1 : point.x2, verdicts[k]});
    }
    for (size_t j = 0; j < below_verdicts.size(); ++j) {
      if (!(below_verdicts[j].ratio > 1) || added[1] >= limits.max_added_per_axis) continue;
      candidates.push_back({below_verdicts[j].ratio, false, points.size() + j, 1,
                            midpoint(result.index_1[0], result.index_1[1], 0), below_verdicts[j]});
    }
    if (candidates.empty()) break;

    const Candidate &pick = *std::min_element(
        candidates.begin(), candidates.end(), [](const Candidate &a, const Candidate &b) {
          if (a.ratio != b.ratio) return a.ratio > b.ratio;
          if (a.centre != b.centre) return !a.centre;
          return a.order < b.order;
        });
    result.steps.push_back({pick.axis, pick.value, pick.verdict.table, pick.verdict.error});
    refiner.add(pick.axis, pick.value);
  }

  result.worst = worst;
  for (const std::string &name : names)
    if (worst.count(name) && worst.at(name).error > worst.at(name).bound)
      result.misses.push_back(name);
  result.checked = refiner.checked();
  return result;
}

}  // namespace sneakpulse
