// ----------------------------------------------------------------------------
// constraint.cpp  setup, hold and pulse-width searches of a flip-flop
// ----------------------------------------------------------------------------
#include "char/constraint.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <sstream>
#include <tuple>

#include "char/deck.h"
#include "char/unseen.h"
#include "common/error.h"
#include "liberty/lookup.h"

namespace sneakpulse {

namespace {

constexpr double nano = 1e-9;
constexpr double pico_farad = 1e-12;

// Edge plan, s
constexpr double start_pad = 0.2 * nano;       // operating point to the first ramp
constexpr double flat = 0.5 * nano;            // clock level between ramps
constexpr double settle_margin = 0.3 * nano;   // after the first capture's Q
constexpr double far_margin = 1 * nano;        // reference data beyond both half ramps
constexpr double tail_margin = 0.5 * nano;     // after twice the reference
constexpr double padding = 1 * nano;           // unused corners past the stop
constexpr size_t clock_corners = 12;
constexpr size_t data_corners = 8;

constexpr double held_band = 0.1;              // share of vdd
constexpr double reference_guess = 1 * nano;   // settling of a reference run
constexpr int progress_every = 25;

std::string number(double value, const char *format = "%.7g") {
  char text[40];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string list(const std::vector<double> &values, const char *format = "%.7g") {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : " ") + number(value, format);
  return "{" + text + "}";
}

const char *edge_word(bool rises) { return rises ? "rise" : "fall"; }

// Corners of one edge between its 50% point's half ramps
void add_edge(Corners &corners, double time, double ramp, double from, double to) {
  corners.push_back({time - ramp / 2, from});
  corners.push_back({time + ramp / 2, to});
}

void pad(Corners &corners, size_t count, double stop, const std::string &name) {
  if (corners.size() > count)
    throw Error(name + " needs " + std::to_string(corners.size()) + " corners, the deck has " +
                std::to_string(count));
  double level = corners.back().second;
  double time = std::max(stop, corners.back().first) + padding;
  while (corners.size() < count) {
    corners.push_back({time, level});
    time += padding;
  }
  for (size_t k = 1; k < corners.size(); ++k)
    if (!(corners[k].first > corners[k - 1].first))
      throw Error(name + " corner " + std::to_string(k + 1) + " at " +
                  number(corners[k].first / nano) + " ns does not follow the one before");
}

void add_corner_parameters(Parameters &parameters, const Corners &corners,
                           const std::string &prefix, double vdd) {
  for (size_t k = 0; k < corners.size(); ++k) {
    parameters.push_back({prefix + "_t" + std::to_string(k + 1), corners[k].first});
    parameters.push_back({prefix + "_v" + std::to_string(k + 1), corners[k].second * vdd});
  }
}

double data_ramp(const Ramps &ramps, bool rising) { return rising ? ramps.data_rise : ramps.data_fall; }

}  // namespace

const char *test_name(ConstraintTest test) {
  switch (test) {
    case ConstraintTest::setup: return "setup";
    case ConstraintTest::hold: return "hold";
    case ConstraintTest::pulse_high: return "pulse_high";
    case ConstraintTest::pulse_low: return "pulse_low";
  }
  return "";
}

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------
Corners pulse_corners(double start, double end, double lead_ramp, double trail_ramp, bool high) {
  // Only full-swing pulses are written, as the kit writes them
  if (start + lead_ramp / 2 > end - trail_ramp / 2 + 1e-9 * (lead_ramp + trail_ramp))
    throw Error("pulse from " + number(start / nano) + " ns to " + number(end / nano) +
                " ns is narrower than its ramps and would not reach the rail");
  double base = high ? 0 : 1;
  double top = high ? 1 : 0;
  Corners corners;
  corners.push_back({start - lead_ramp / 2, base});
  corners.push_back({start + lead_ramp / 2, top});
  if (end - trail_ramp / 2 > start + lead_ramp / 2 + 1e-9 * (lead_ramp + trail_ramp))
    corners.push_back({end - trail_ramp / 2, top});
  corners.push_back({end + trail_ramp / 2, base});
  return corners;
}

double far_lead(const Ramps &ramps, bool data_rises) {
  return (ramps.clock_rise + data_ramp(ramps, data_rises)) / 2 + far_margin;
}

ConstraintPlan plan_constraint(ConstraintTest test, bool data_rises, double skew,
                               const Ramps &ramps, double reference) {
  for (double ramp : {ramps.clock_rise, ramps.clock_fall, ramps.data_rise, ramps.data_fall})
    if (!(ramp > 0) || !std::isfinite(ramp))
      throw Error("ramp " + number(ramp) + " s is not a positive time");
  if (!(reference > 0) || !std::isfinite(reference))
    throw Error("reference clock-to-Q " + number(reference) + " s is not a positive time");
  if (!std::isfinite(skew)) throw Error("skew is not finite");
  bool pulse = test == ConstraintTest::pulse_high || test == ConstraintTest::pulse_low;
  if (pulse && !(skew > 0)) throw Error("pulse width " + number(skew / nano) + " ns is not positive");

  double rise = ramps.clock_rise;
  double fall = ramps.clock_fall;
  ConstraintPlan plan;
  plan.first_capture = start_pad + rise / 2;
  double ready = plan.first_capture + rise / 2 + reference + settle_margin;
  double first_fall = plan.first_capture + rise / 2 + flat + fall / 2;
  double from_clock = first_fall + fall / 2 + flat + rise / 2;

  // Data levels: the stored one, then the one to capture
  bool stored_high = test == ConstraintTest::hold ? data_rises : !data_rises;
  double stored = stored_high ? 1 : 0;
  double captured = 1 - stored;
  plan.q_rises = !stored_high;
  plan.data.push_back({0, stored});

  double last = 0;
  switch (test) {
    case ConstraintTest::setup: {
      double ramp = data_ramp(ramps, data_rises);
      plan.capture = std::max(from_clock, ready + ramp / 2 + skew);
      double edge = plan.capture - skew;
      add_edge(plan.data, edge, ramp, stored, captured);
      last = std::max(plan.capture + rise / 2, edge + ramp / 2);
      break;
    }
    case ConstraintTest::hold: {
      double arrive = data_ramp(ramps, !data_rises);
      double leave = data_ramp(ramps, data_rises);
      double lead = std::max(far_lead(ramps, !data_rises), (arrive + leave) / 2 + 1e-12 - skew);
      plan.capture = std::max(from_clock, ready + arrive / 2 + lead);
      add_edge(plan.data, plan.capture - lead, arrive, stored, captured);
      add_edge(plan.data, plan.capture + skew, leave, captured, stored);
      last = std::max(plan.capture + rise / 2, plan.capture + skew + leave / 2);
      break;
    }
    case ConstraintTest::pulse_high: {
      double ramp = data_ramp(ramps, data_rises);
      double lead = far_lead(ramps, data_rises);
      plan.capture = std::max(from_clock, ready + ramp / 2 + lead);
      add_edge(plan.data, plan.capture - lead, ramp, stored, captured);
      last = plan.capture + skew + fall / 2;
      break;
    }
    case ConstraintTest::pulse_low: {
      // D moves while the clock is still high from the first capture
      double ramp = data_ramp(ramps, data_rises);
      double edge = ready + ramp / 2;
      add_edge(plan.data, edge, ramp, stored, captured);
      first_fall = std::max(first_fall, edge + ramp / 2 + settle_margin + fall / 2);
      plan.capture = first_fall + skew;
      last = plan.capture + rise / 2;
      break;
    }
  }
  plan.stop = last + 2 * reference + tail_margin;

  // Clock
  plan.clock.push_back({0, 0});
  if (test == ConstraintTest::pulse_low) {
    add_edge(plan.clock, plan.first_capture, rise, 0, 1);
    Corners low = pulse_corners(first_fall, plan.capture, fall, rise, false);
    plan.clock.insert(plan.clock.end(), low.begin(), low.end());
  } else {
    Corners first = pulse_corners(plan.first_capture, first_fall, rise, fall, true);
    plan.clock.insert(plan.clock.end(), first.begin(), first.end());
    if (test == ConstraintTest::pulse_high) {
      Corners second = pulse_corners(plan.capture, plan.capture + skew, rise, fall, true);
      plan.clock.insert(plan.clock.end(), second.begin(), second.end());
    } else {
      add_edge(plan.clock, plan.capture, rise, 0, 1);
    }
  }
  pad(plan.clock, clock_corners, plan.stop, "clock");
  pad(plan.data, data_corners, plan.stop, "data");
  return plan;
}

// ----------------------------------------------------------------------------
// Pass rule
// ----------------------------------------------------------------------------
Verdict judge_capture(const Waveform &clock, const Waveform &q, const ConstraintPlan &plan,
                      double vdd, const Thresholds &thresholds, double reference,
                      double degrade_pct) {
  if (!(degrade_pct > 0)) throw Error("pushout limit " + number(degrade_pct) + "% is not positive");
  double band = held_band * vdd;
  double stored = plan.q_rises ? 0 : vdd;
  double wanted = plan.q_rises ? vdd : 0;
  Edge q_edge = plan.q_rises ? Edge::rise : Edge::fall;
  double end = std::min(plan.stop, q.time.back());

  double clock_at = crossing(clock, thresholds.input_rise_pct / 100 * vdd, Edge::rise,
                             plan.capture - 0.01 * nano, end);
  double before = value_at(q, clock_at);
  if (std::fabs(before - stored) > band)
    throw Error(q.name + ": " + number(before) + " V at the capturing clock edge (" +
                number(clock_at / nano) + " ns) is not the stored level " + number(stored) + " V");

  Verdict verdict;
  double q_pct = plan.q_rises ? thresholds.output_rise_pct : thresholds.output_fall_pct;
  double q_at = 0;
  try {
    q_at = crossing(q, q_pct / 100 * vdd, q_edge, clock_at, end);
  } catch (const Error &) {
    verdict.reason = "Q does not take the new level";
    return verdict;
  }
  verdict.delay = q_at - clock_at;
  double limit = (1 + degrade_pct / 100) * reference;
  if (verdict.delay > limit) {
    verdict.reason = "clock-to-Q " + number(verdict.delay / nano) + " ns is past " +
                     number(limit / nano) + " ns";
    return verdict;
  }

  // Q must reach and keep the new level
  double entered = -1;
  for (size_t i = 0; i < q.time.size(); ++i) {
    if (q.time[i] < q_at || q.time[i] > end) continue;
    if (std::fabs(q.value[i] - wanted) <= band) {
      entered = q.time[i];
      break;
    }
  }
  if (entered < 0) {
    verdict.reason = "Q does not settle at the new level";
    return verdict;
  }
  try {
    check_held(q, wanted, band, entered, end);
  } catch (const Error &error) {
    verdict.reason = std::string("Q leaves the new level: ") + error.what();
    return verdict;
  }
  verdict.passes = true;
  return verdict;
}

namespace {

// ----------------------------------------------------------------------------
// One testbench in ngspice
// ----------------------------------------------------------------------------
class Bench {
 public:
  Bench(const JobSetup &setup, SpiceWorker &worker, double load, double degrade_pct)
      : setup_(setup), worker_(worker), load_(load), degrade_pct_(degrade_pct) {}

  Ramps ramps(double related, double constrained) const {
    const Thresholds &thresholds = setup_.thresholds;
    return {ramp_full_swing(thresholds, related, true) * nano,
            ramp_full_swing(thresholds, related, false) * nano,
            ramp_full_swing(thresholds, constrained, true) * nano,
            ramp_full_swing(thresholds, constrained, false) * nano};
  }

  Verdict run(ConstraintTest test, bool data_rises, double skew, const Ramps &ramps,
              double reference, const std::string &context, const StepControl &control) {
    ConstraintPlan plan;
    try {
      plan = plan_constraint(test, data_rises, skew, ramps, reference);
    } catch (const Error &error) {
      worker_.fail(context, error.what());
    }
    Parameters parameters{{"load", load_ * pico_farad}};
    add_corner_parameters(parameters, plan.clock, "ck", setup_.vdd);
    add_corner_parameters(parameters, plan.data, "d", setup_.vdd);
    worker_.transient(parameters, plan.stop, context, control);
    Waveform clock = worker_.vector("v(clk)", context);
    Waveform q = worker_.vector("v(q)", context);
    try {
      return judge_capture(clock, q, plan, setup_.vdd, setup_.thresholds, reference,
                           degrade_pct_);
    } catch (const Error &error) {
      worker_.fail(context, error.what());
    }
  }

  // Clock-to-Q with the data edge far ahead of the capturing edge, s
  double reference(bool q_rises, double related, double constrained, const std::string &context,
                   const StepControl &control) {
    return reference(q_rises, ramps(related, constrained), context, control);
  }

  double reference(bool q_rises, const Ramps &edge_ramps, const std::string &context,
                   const StepControl &control) {
    Verdict verdict = run(ConstraintTest::setup, q_rises, far_lead(edge_ramps, q_rises), edge_ramps,
                          reference_guess, context + ", reference", control);
    if (!verdict.passes)
      worker_.fail(context + ", reference", "data far from the edge is not captured: " +
                                                verdict.reason);
    return verdict.delay;
  }

 private:
  const JobSetup &setup_;
  SpiceWorker &worker_;
  double load_;
  double degrade_pct_;
};

// The job's deck rendered into its run folder and loaded once
void load_deck(const JobSetup &setup, SpiceWorker &worker) {
  std::string deck = rendered_deck_path(setup);
  render_deck(setup.deck_template, setup.placeholders, deck);
  worker.load(deck, setup.settings);
}

std::string point_text(double related, double constrained) {
  return "related " + number(related) + " ns constrained " + number(constrained) + " ns";
}

using Key = std::pair<double, double>;

double log_distance(double a, double b) { return std::fabs(std::log(a / b)); }

// Searches of one arc at any point, at the job's step or at half of it
class ArcSearch {
 public:
  ArcSearch(Bench &bench, SpiceWorker &worker, const ConstraintArc &arc)
      : bench_(bench), worker_(worker), arc_(arc),
        name_("arc " + arc.related + " to " + arc.pin + " " + arc.timing_type + " " +
              edge_word(arc.data_rises)) {}

  const std::string &name() const { return name_; }
  int searches() const { return searches_; }

  // Q's edge at the capture sets the reference. With the data far from the
  // edge the data slew does not reach Q, so one reference serves a related
  // slew, measured with the first constrained slew. s.
  double reference(double related, bool halved) {
    auto key = std::make_pair(related, halved);
    auto found = references_.find(key);
    if (found != references_.end()) return found->second;
    StepControl control = halved ? StepControl().halved() : StepControl();
    bool q_rises = arc_.test == ConstraintTest::setup ? arc_.data_rises : !arc_.data_rises;
    double constrained = arc_.constrained_slews.front();
    double value = bench_.reference(q_rises, related, constrained,
                                    name_ + ", point " + point_text(related, constrained), control);
    references_[key] = value;
    return value;
  }

  PassRule rule(double related, double constrained, bool halved) {
    Ramps ramps = bench_.ramps(related, constrained);
    double ref = reference(related, halved);
    StepControl control = halved ? StepControl().halved() : StepControl();
    std::string context = name_ + ", point " + point_text(related, constrained);
    Bench &bench = bench_;
    const ConstraintArc &arc = arc_;
    return [&bench, &arc, ramps, ref, context, control](double skew) {
      return bench.run(arc.test, arc.data_rises, skew * nano, ramps, ref,
                       context + ", skew " + number(skew) + " ns", control)
          .passes;
    };
  }

  Bracket cold(double related, double constrained, bool halved) {
    Ramps ramps = bench_.ramps(related, constrained);
    return cold_bracket(ramps.clock_rise / nano, data_ramp(ramps, arc_.data_rises) / nano,
                        reference(related, halved) / nano);
  }

  SearchResult search(double related, double constrained, const double *neighbour, bool halved) {
    std::string what = name_ + ", point " + point_text(related, constrained);
    try {
      PassRule passes = rule(related, constrained, halved);
      Bracket start = cold(related, constrained, halved);
      ++searches_;
      return neighbour ? bisect_from(what, *neighbour, start, passes) : bisect(what, start, passes);
    } catch (const Error &error) {
      worker_.pass_on(what, error);
    }
  }

  UnseenCheck unseen(double related, double constrained, double lookup) {
    std::string what = name_ + ", point " + point_text(related, constrained);
    try {
      PassRule passes = rule(related, constrained, false);
      Bracket start = cold(related, constrained, false);
      ++searches_;
      return check_unseen_point(what, lookup, start, passes);
    } catch (const Error &error) {
      worker_.pass_on(what, error);
    }
  }

 private:
  Bench &bench_;
  SpiceWorker &worker_;
  const ConstraintArc &arc_;
  std::string name_;
  std::map<std::pair<double, bool>, double> references_;
  int searches_ = 0;
};

}  // namespace

std::optional<double> predict_from(const std::map<std::pair<double, double>, double> &solved,
                                   double x1, double x2) {
  if (solved.empty()) return std::nullopt;

  // Parallelogram over the nearest solved corner whose row and column are solved
  std::optional<double> best;
  double best_distance = 0;
  for (const auto &[corner, value] : solved) {
    auto along_row = solved.find({x1, corner.second});
    auto along_column = solved.find({corner.first, x2});
    if (corner.first == x1 || corner.second == x2) continue;
    if (along_row == solved.end() || along_column == solved.end()) continue;
    double distance = log_distance(corner.first, x1) + log_distance(corner.second, x2);
    if (!best || distance < best_distance) {
      best = along_row->second + along_column->second - value;
      best_distance = distance;
    }
  }
  if (best) return best;

  // A line through the two nearest solved points of the same row or column
  for (int axis = 0; axis < 2; ++axis) {
    std::vector<std::pair<double, double>> points;
    for (const auto &[key, value] : solved)
      if ((axis == 0 ? key.first == x1 : key.second == x2))
        points.push_back({axis == 0 ? key.second : key.first, value});
    if (points.size() < 2) continue;
    double at = axis == 0 ? x2 : x1;
    std::sort(points.begin(), points.end(), [at](const auto &a, const auto &b) {
      return log_distance(a.first, at) < log_distance(b.first, at);
    });
    const auto &[a, value_a] = points[0];
    const auto &[b, value_b] = points[1];
    return value_a + (value_b - value_a) * (at - a) / (b - a);
  }

  // The nearest solved point
  double distance = 0;
  for (const auto &[key, value] : solved) {
    double d = log_distance(key.first, x1) + log_distance(key.second, x2);
    if (!best || d < distance) {
      best = value;
      distance = d;
    }
  }
  return best;
}


// ----------------------------------------------------------------------------
// Setup and hold table
// ----------------------------------------------------------------------------
RefineLimits constraint_refine_limits() {
  RefineLimits limits;
  limits.relative = 0;
  limits.floor = kMidpointBound;
  limits.max_added_per_axis = 8;
  limits.max_added_total = 12;
  return limits;
}

bool within_bound(const PassRule &rule, double lookup, double bound) {
  bool below = rule(lookup - bound);
  bool above = rule(lookup + bound);
  return !below && above;
}

std::vector<std::pair<double, double>> constraint_step_points(const std::vector<double> &related,
                                                              const std::vector<double> &constrained) {
  std::pair<double, double> unseen = unseen_points(related, constrained).front();
  size_t low = constrained.size() > 2 ? 1 : 0;
  return {{related.front(), constrained.front()},
          {related.back(), constrained.back()},
          {related.front(), 0.5 * (constrained[low] + constrained[low + 1])},
          unseen};
}

ConstraintResult run_constraint(const JobSetup &setup, const ConstraintArc &arc) {
  if (arc.test != ConstraintTest::setup && arc.test != ConstraintTest::hold)
    throw Error("job " + setup.job + ": a constraint table is a setup or a hold");

  SpiceWorker worker(setup.job, setup.run_dir);
  load_deck(setup, worker);
  Bench bench(setup, worker, arc.load, arc.degrade_pct);
  ArcSearch arcs(bench, worker, arc);
  ConstraintResult result;

  // Grid points start from a prediction by the points solved around them
  std::map<Key, double> solved;
  std::optional<double> guess;
  auto predict = [&](double related, double constrained) -> const double * {
    guess = predict_from(solved, related, constrained);
    return guess ? &*guess : nullptr;
  };
  PointMeasure measure = [&](double related, double constrained) {
    double value = arcs.search(related, constrained, predict(related, constrained), false).value;
    solved[{related, constrained}] = value;
    return PointValues{{"values", value}};
  };

  // A midpoint within the bound is decided by two runs, else searched
  PointCheck check = [&](double related, double constrained, const PointValues &lookup,
                         const PointValues &bound) -> std::optional<PointValues> {
    double predicted = lookup.at("values");
    if (within_bound(arcs.rule(related, constrained, false), predicted, bound.at("values")))
      return std::nullopt;
    double value = arcs.search(related, constrained, &predicted, false).value;
    solved[{related, constrained}] = value;
    return PointValues{{"values", value}};
  };

  RefineProgress progress = [&](int done, int left) {
    if (done % progress_every == 0 || left == 0) {
      std::printf("%s: %d points done, %d left\n", setup.job.c_str(), done, left);
      std::fflush(stdout);
    }
  };
  try {
    result.table = measure_and_refine(arc.related_slews, arc.constrained_slews, {"values"}, measure,
                                      constraint_refine_limits(), progress, check);
  } catch (const Error &error) {
    worker.pass_on(arcs.name() + ", refinement", error);
  }
  for (double related : result.table.index_1)
    result.reference.push_back(arcs.reference(related, false) / nano);

  // Unseen points of the final grid, from cold brackets
  std::vector<std::pair<double, double>> unseen;
  std::vector<std::pair<double, double>> step_points;
  try {
    unseen = unseen_points(result.table.index_1, result.table.index_2);
    step_points = constraint_step_points(result.table.index_1, result.table.index_2);
  } catch (const Error &error) {
    worker.pass_on(arcs.name() + ", unseen points", error);
  }
  for (const auto &[related, constrained] : unseen) {
    double value = arcs.search(related, constrained, nullptr, false).value;
    result.unseen.push_back({related, constrained, value});
    std::printf("%s: unseen point %s: %s ns\n", setup.job.c_str(),
                point_text(related, constrained).c_str(), number(value).c_str());
    std::fflush(stdout);
  }

  // Step check points again at half the step. A point not searched at the
  // job's step yet, such as a midpoint decided by two runs, is searched first.
  const Table2D &table = result.table.tables.at("values");
  auto full_step = [&](double related, double constrained) {
    auto found = solved.find({related, constrained});
    if (found != solved.end()) return found->second;
    for (const UnseenPoint &point : result.unseen)
      if (point.related == related && point.constrained == constrained) return point.simulated;
    double predicted = lookup(table, related, constrained);
    double value = arcs.search(related, constrained, &predicted, false).value;
    solved[{related, constrained}] = value;
    return value;
  };
  result.step_check.control = StepControl().describe();
  for (const auto &[related, constrained] : step_points) {
    double value = full_step(related, constrained);
    double halved = arcs.search(related, constrained, &value, true).value;
    std::string figure = std::string(edge_word(arc.data_rises)) + "_constraint at " +
                         number(related) + " ns " + number(constrained) + " ns";
    try {
      result.step_check.figures.push_back(judge_step(figure, value, halved, kConstraintStepBound));
    } catch (const Error &error) {
      worker.fail(arcs.name() + ", step check", error.what());
    }
  }
  std::string missed = step_miss_text(result.step_check, "ps");
  if (!missed.empty()) worker.fail(arcs.name() + ", step check", missed);

  result.searches = arcs.searches();
  result.stats = worker.stats();
  result.wall_seconds = worker.wall_seconds();
  return result;
}

std::string constraint_dict(const ConstraintArc &arc, const ConstraintResult &result) {
  const RefineResult &refined = result.table;
  const Table2D &table = refined.tables.at("values");
  std::ostringstream out;
  out << "timing_type " << arc.timing_type << "\n";
  out << "related " << arc.related << "\n";
  out << "pin " << arc.pin << "\n";
  out << "edge " << edge_word(arc.data_rises) << "\n";
  out << "index_1 " << list(refined.index_1, "%.10g") << "\n";
  out << "index_2 " << list(refined.index_2, "%.10g") << "\n";
  out << "values {";
  for (size_t i = 0; i < table.values.size(); ++i) out << (i ? " " : "") << list(table.values[i]);
  out << "}\n";
  out << "reference " << list(result.reference) << "\n";

  out << "refinement {added_1 " << list(refined.added_1, "%.10g") << " added_2 "
      << list(refined.added_2, "%.10g") << " checked " << refined.checked << " measured "
      << refined.measured << " bound_ps " << number(kMidpointBound * 1000, "%.4g");
  auto worst = refined.worst.find("values");
  bool missed = !refined.misses.empty();
  out << " missed " << (missed ? 1 : 0);
  if (missed && worst != refined.worst.end())
    out << " error_ps " << number(worst->second.error * 1000, "%.4g") << " at {"
        << number(worst->second.x1, "%.10g") << " " << number(worst->second.x2, "%.10g") << "}";
  else
    out << " error_ps {} at {}";
  out << "}\n";

  out << "unseen {";
  for (size_t k = 0; k < result.unseen.size(); ++k) {
    const UnseenPoint &point = result.unseen[k];
    out << (k ? " " : "") << "{" << number(point.related, "%.10g") << " "
        << number(point.constrained, "%.10g") << " " << number(point.simulated) << "}";
  }
  out << "}\n";
  out << step_check_dict(result.step_check);
  out << "searches " << result.searches << "\n";
  out << "transients " << result.stats.transients << "\n";
  out << "wall_seconds " << number(result.wall_seconds, "%.1f") << "\n";
  out << "analysis_seconds " << number(result.stats.analysis_seconds, "%.1f") << "\n";
  return out.str();
}

// ----------------------------------------------------------------------------
// Written table at points off its grid
// ----------------------------------------------------------------------------
bool on_index(const std::vector<double> &index, double value) {
  for (double point : index)
    if (std::fabs(point - value) <= 1e-9 * std::max(std::fabs(point), std::fabs(value))) return true;
  return false;
}

UnseenTableResult run_unseen(const JobSetup &setup, const ConstraintArc &arc, const Table2D &table,
                             const std::vector<std::pair<double, double>> &points, bool off_grid) {
  if (arc.test != ConstraintTest::setup && arc.test != ConstraintTest::hold)
    throw Error("job " + setup.job + ": a constraint table is a setup or a hold");
  if (points.empty()) throw Error("job " + setup.job + ": no point to check");
  check_table(table);
  for (size_t k = 0; k < points.size(); ++k) {
    const auto &[related, constrained] = points[k];
    std::string where = "job " + setup.job + ": point " + std::to_string(k) + " (" +
                        point_text(related, constrained) + ")";
    if (!(related > 0) || !(constrained > 0) || !std::isfinite(related) || !std::isfinite(constrained))
      throw Error(where + " has a transition that is not a positive number");
    if (off_grid && on_index(table.index1, related))
      throw Error(where + " lies on index_1 of the table, so it is not unseen");
    if (off_grid && on_index(table.index2, constrained))
      throw Error(where + " lies on index_2 of the table, so it is not unseen");
  }

  SpiceWorker worker(setup.job, setup.run_dir);
  load_deck(setup, worker);
  Bench bench(setup, worker, arc.load, arc.degrade_pct);
  ArcSearch arcs(bench, worker, arc);
  UnseenTableResult result;

  for (const auto &[related, constrained] : points) {
    UnseenCheck check = arcs.unseen(related, constrained, lookup(table, related, constrained));
    result.points.push_back({related, constrained, check});
    std::printf("%s: point %s: table %s ns, simulated %s ns, error %+.3f ps, %s\n", setup.job.c_str(),
                point_text(related, constrained).c_str(), number(check.lookup).c_str(),
                number(check.simulated).c_str(), check.error() * 1e3,
                check.passes() ? "PASS" : "MISS");
    std::fflush(stdout);
  }

  result.stats = worker.stats();
  result.wall_seconds = worker.wall_seconds();
  return result;
}

std::string unseen_dict(const ConstraintArc &arc, const std::string &liberty,
                        const UnseenTableResult &result, bool grid) {
  std::ostringstream out;
  out << "timing_type " << arc.timing_type << "\n";
  out << "related " << arc.related << "\n";
  out << "pin " << arc.pin << "\n";
  out << "edge " << edge_word(arc.data_rises) << "\n";
  out << "liberty {" << liberty << "}\n";
  out << "table " << edge_word(arc.data_rises) << "_constraint\n";
  out << "bound_ps " << number(kUnseenBound * 1000, "%.4g") << "\n";
  out << "point_set " << (grid ? "grid" : "given") << "\n";

  // related, constrained, lookup and simulated in ns, error in ps, verdict
  out << "points {";
  for (size_t k = 0; k < result.points.size(); ++k) {
    const UnseenPointCheck &point = result.points[k];
    out << (k ? " " : "") << "{" << number(point.related, "%.10g") << " "
        << number(point.constrained, "%.10g") << " " << number(point.check.lookup) << " "
        << number(point.check.simulated) << " " << number(point.check.error() * 1000, "%.4f") << " "
        << (point.check.passes() ? "PASS" : "MISS") << "}";
  }
  out << "}\n";
  out << "transients " << result.stats.transients << "\n";
  out << "wall_seconds " << number(result.wall_seconds, "%.1f") << "\n";
  out << "analysis_seconds " << number(result.stats.analysis_seconds, "%.1f") << "\n";
  return out.str();
}

// ----------------------------------------------------------------------------
// Pulse widths
// ----------------------------------------------------------------------------
bool PulseUnseenPoint::passes() const { return std::fabs(error()) <= pulse_bound(simulated); }

namespace {

// Searches of the pulse widths of one clock pin, at the job's step or at half
// of it
class PulseSearch {
 public:
  struct Width {
    double value = 0;          // ns
    bool data_rises = false;   // the wider level
  };

  PulseSearch(Bench &bench, SpiceWorker &worker, const PulseArc &arc)
      : bench_(bench), worker_(worker), arc_(arc) {}

  int searches() const { return searches_; }

  Ramps ramps(double slew) const {
    if (slew > 0) return bench_.ramps(slew, arc_.data_slew);
    Ramps ideal = bench_.ramps(arc_.data_slew, arc_.data_slew);
    ideal.clock_rise = ideal.clock_fall = kIdealClockRamp * nano;
    return ideal;
  }

  // The narrowest full-swing pulse, ns
  double floor(double slew) const {
    Ramps edges = ramps(slew);
    return (edges.clock_rise + edges.clock_fall) / 2 / nano;
  }

  static std::string slew_text(double slew) {
    return slew > 0 ? "slew " + number(slew) + " ns" : "ideal clock (" + number(kIdealClockRamp * 1e3) + " ps ramp)";
  }

  // Least passing width of one data level, ns. The narrowest full-swing
  // pulse is tried first and taken when it passes.
  double level(double slew, bool high, bool data_rises, const double *neighbour, bool halved) {
    StepControl control = halved ? StepControl().halved() : StepControl();
    std::string what = "arc " + arc_.related + " min_pulse_width " + (high ? "high" : "low") + ", " +
                       slew_text(slew) + ", D " + edge_word(data_rises);
    try {
      Ramps edges = ramps(slew);
      auto key = std::make_tuple(slew, data_rises, halved);
      if (!references_.count(key)) references_[key] = bench_.reference(data_rises, edges, what, control);
      double ref = references_[key];
      ConstraintTest test = high ? ConstraintTest::pulse_high : ConstraintTest::pulse_low;
      Bench &bench = bench_;
      PassRule rule = remembered([&bench, test, data_rises, edges, ref, what, control](double width) {
        return bench.run(test, data_rises, width * nano, edges, ref, what + ", width " + number(width) + " ns",
                         control)
            .passes;
      });

      double narrowest = floor(slew);
      ++searches_;
      if (rule(narrowest)) return narrowest;
      Bracket cold = cold_bracket(edges.clock_rise / nano, data_ramp(edges, data_rises) / nano, ref / nano);
      cold.failing = narrowest;
      SearchResult found = neighbour && *neighbour > narrowest
                               ? bisect_from(what, *neighbour, cold, rule, SearchLimits(), &narrowest)
                               : bisect(what, cold, rule, SearchLimits(), &narrowest);
      return found.value;
    } catch (const Error &error) {
      worker_.pass_on(what, error);
    }
  }

  // Both data levels; the wider pulse is kept, the rising level where they tie
  Width width(double slew, bool high, const double *neighbour, bool halved) {
    Width wider;
    for (bool data_rises : {true, false}) {
      double value = level(slew, high, data_rises, neighbour, halved);
      if (data_rises || value > wider.value) wider = {value, data_rises};
    }
    return wider;
  }

  // Q rising, s
  double reference(double slew) const { return references_.at(std::make_tuple(slew, true, false)); }

 private:
  Bench &bench_;
  SpiceWorker &worker_;
  const PulseArc &arc_;
  std::map<std::tuple<double, bool, bool>, double> references_;
  int searches_ = 0;
};

}  // namespace

RefineLimits pulse_refine_limits() {
  RefineLimits limits;
  limits.relative = kPulseBoundShare / 2;
  limits.floor = kPulseBoundFloor / 2;
  limits.max_added_per_axis = 8;
  return limits;
}

std::vector<double> pulse_step_slews(const std::vector<double> &index) {
  if (index.size() < 2) throw Error("pulse-width step check: the index has fewer than two points");
  std::vector<double> slews{0, index.front(), 0.5 * (index[0] + index[1]), kPulseFixedSlew, index.back()};
  std::sort(slews.begin(), slews.end());
  slews.erase(std::unique(slews.begin(), slews.end()), slews.end());
  return slews;
}

PulseResult run_min_pulse_width(const JobSetup &setup, const PulseArc &arc) {
  if (arc.slews.size() < 2) throw Error("job " + setup.job + ": min_pulse_width needs two slews or more");
  SpiceWorker worker(setup.job, setup.run_dir);
  load_deck(setup, worker);
  Bench bench(setup, worker, arc.load, arc.degrade_pct);
  PulseSearch pulses(bench, worker, arc);
  PulseResult result;
  std::string name = "arc " + arc.related + " min_pulse_width";

  // Every slew searched, by level; a new slew starts from the line through
  // its solved neighbours
  std::map<double, PulseSearch::Width> solved[2];
  auto predict = [&](bool high, double slew) -> std::optional<double> {
    const auto &widths = solved[high];
    if (widths.empty()) return std::nullopt;
    auto above = widths.upper_bound(slew);
    if (above == widths.begin()) return above->second.value;
    auto below = std::prev(above);
    if (above == widths.end() || below->first == slew) return below->second.value;
    double share = (slew - below->first) / (above->first - below->first);
    return below->second.value + share * (above->second.value - below->second.value);
  };
  auto search = [&](double slew, bool high, const double *neighbour) -> const PulseSearch::Width & {
    auto found = solved[high].find(slew);
    if (found != solved[high].end()) return found->second;
    PulseSearch::Width wider = pulses.width(slew, high, neighbour, false);

    // At the smallest slew the ramp is far narrower than any real pulse
    // width, so a pass there means the level has no race
    if (slew == arc.slews.front() && wider.value <= pulses.floor(slew))
      worker.fail(name + " " + (high ? "high" : "low"),
                  "the narrowest full-swing pulse (" + number(pulses.floor(slew)) +
                      " ns) passes at the smallest slew, so the level has no race to find");
    return solved[high].emplace(slew, wider).first->second;
  };
  PointMeasure measure = [&](double slew, double) {
    PointValues values;
    for (bool high : {true, false}) {
      std::optional<double> guess = predict(high, slew);
      values[high ? "high" : "low"] = search(slew, high, guess ? &*guess : nullptr).value;
    }
    return values;
  };
  RefineProgress progress = [&](int done, int left) {
    if (done % progress_every == 0 || left == 0) {
      std::printf("%s: %d points done, %d left\n", setup.job.c_str(), done, left);
      std::fflush(stdout);
    }
  };

  // Kit's slews, refined between them and below the first for the ideal clock
  try {
    result.table = measure_and_refine(arc.slews, {arc.data_slew}, {"high", "low"}, measure, pulse_refine_limits(),
                                      progress, nullptr, 0.0);
  } catch (const Error &error) {
    worker.pass_on(name + ", refinement", error);
  }
  const std::vector<double> &index = result.table.index_1;
  auto looked_up = [&](bool high, double slew) {
    return lookup(result.table.tables.at(high ? "high" : "low"), slew, arc.data_slew);
  };
  for (double slew : index) {
    result.reference.push_back(pulses.reference(slew) / nano);
    std::printf("%s: slew %s ns: high %s ns, low %s ns\n", setup.job.c_str(), number(slew).c_str(),
                number(solved[1].at(slew).value).c_str(), number(solved[0].at(slew).value).c_str());
  }

  // Unseen slews of the final grid, each from a bracket around its lookup
  std::vector<double> unseen;
  std::vector<double> step_slews;
  try {
    unseen = pulse_unseen_slews(index);
    step_slews = pulse_step_slews(index);
  } catch (const Error &error) {
    worker.pass_on(name + ", unseen points", error);
  }
  for (double slew : unseen) {
    if (on_index(index, slew))
      worker.fail(name + ", unseen points", "slew " + number(slew) + " ns lies on the final index_1");
    PulseWidths widths{slew, 0, 0};
    for (bool high : {true, false}) {
      double value = looked_up(high, slew);
      (high ? widths.high : widths.low) = search(slew, high, &value).value;
    }
    result.unseen.push_back(widths);
    std::printf("%s: unseen %s: high %s ns, low %s ns\n", setup.job.c_str(),
                PulseSearch::slew_text(slew).c_str(), number(widths.high).c_str(), number(widths.low).c_str());
    std::fflush(stdout);
  }

  // Step check slews again at half the step, on the data level written
  result.step_check.control = StepControl().describe();
  for (double slew : step_slews) {
    for (bool high : {true, false}) {
      double value = looked_up(high, slew);
      const PulseSearch::Width &width = search(slew, high, &value);
      double halved = pulses.level(slew, high, width.data_rises, &width.value, true);
      std::string figure = std::string(high ? "high" : "low") + " pulse at " +
                           (slew > 0 ? number(slew) + " ns" : "the ideal clock");
      try {
        result.step_check.figures.push_back(judge_step(figure, width.value, halved, kConstraintStepBound));
      } catch (const Error &error) {
        worker.fail(name + ", step check", error.what());
      }
    }
  }
  std::string missed = step_miss_text(result.step_check, "ps");
  if (!missed.empty()) worker.fail(name + ", step check", missed);

  result.searches = pulses.searches();
  result.stats = worker.stats();
  result.wall_seconds = worker.wall_seconds();
  return result;
}

std::string pulse_dict(const PulseArc &arc, const PulseResult &result) {
  const RefineResult &refined = result.table;
  std::ostringstream out;
  out << "timing_type min_pulse_width\n";
  out << "related " << arc.related << "\n";
  out << "pin " << arc.related << "\n";
  out << "index_1 " << list(refined.index_1, "%.10g") << "\n";
  for (const char *level : {"high", "low"}) {
    std::vector<double> row;
    for (const auto &values : refined.tables.at(level).values) row.push_back(values.front());
    out << level << " " << list(row) << "\n";
  }
  out << "reference " << list(result.reference) << "\n";

  // Worst error of each table against its bound, at a midpoint of the final
  // grid or at the ideal clock (slew 0)
  RefineLimits limits = pulse_refine_limits();
  out << "refinement {added " << list(refined.added_1, "%.10g") << " checked " << refined.checked << " measured "
      << refined.measured << " bound_pct " << number(limits.relative * 100, "%.4g") << " bound_ps "
      << number(limits.floor * 1000, "%.4g") << " misses {";
  for (size_t k = 0; k < refined.misses.size(); ++k) out << (k ? " " : "") << refined.misses[k];
  out << "} worst {";
  bool first = true;
  for (const char *level : {"high", "low"}) {
    auto worst = refined.worst.find(level);
    if (worst == refined.worst.end()) continue;
    const RefineError &error = worst->second;
    out << (first ? "" : " ") << level << " {error_ps " << number(error.error * 1000, "%.4g") << " bound_ps "
        << number(error.bound * 1000, "%.4g") << " at " << number(error.x1, "%.10g") << "}";
    first = false;
  }
  out << "}}\n";

  out << "ideal_ramp_ps " << number(kIdealClockRamp * 1000, "%.4g") << "\n";
  out << "unseen {";
  for (size_t k = 0; k < result.unseen.size(); ++k) {
    const PulseWidths &widths = result.unseen[k];
    out << (k ? " " : "") << "{" << number(widths.slew, "%.10g") << " " << number(widths.high) << " "
        << number(widths.low) << "}";
  }
  out << "}\n";
  out << step_check_dict(result.step_check);
  out << "searches " << result.searches << "\n";
  out << "transients " << result.stats.transients << "\n";
  out << "wall_seconds " << number(result.wall_seconds, "%.1f") << "\n";
  out << "analysis_seconds " << number(result.stats.analysis_seconds, "%.1f") << "\n";
  return out.str();
}

// ----------------------------------------------------------------------------
// Written pulse-width table at points off its grid
// ----------------------------------------------------------------------------
PulseUnseenResult run_unseen_pulse(const JobSetup &setup, const PulseArc &arc, bool high,
                                   const Table2D &table, const std::vector<double> &slews,
                                   bool off_grid) {
  check_table(table);
  if (!table.index2.empty()) throw Error("job " + setup.job + ": a pulse-width table has one axis");
  if (slews.empty()) throw Error("job " + setup.job + ": no point to check");
  for (size_t k = 0; k < slews.size(); ++k) {
    std::string where = "job " + setup.job + ": point " + std::to_string(k) + " (" + number(slews[k]) + " ns)";
    if (!(slews[k] >= 0) || !std::isfinite(slews[k]))
      throw Error(where + " is not a slew of zero or more");
    if (off_grid && on_index(table.index1, slews[k]))
      throw Error(where + " lies on index_1 of the table, so it is not unseen");
  }

  SpiceWorker worker(setup.job, setup.run_dir);
  load_deck(setup, worker);
  Bench bench(setup, worker, arc.load, arc.degrade_pct);
  PulseSearch pulses(bench, worker, arc);
  PulseUnseenResult result;

  for (double slew : slews) {
    PulseUnseenPoint point;
    point.slew = slew;
    point.lookup = lookup(table, slew, 0);
    PulseSearch::Width wider = pulses.width(slew, high, &point.lookup, false);
    point.simulated = wider.value;
    point.data_rises = wider.data_rises;
    result.points.push_back(point);
    std::printf("%s: %s: table %s ns, simulated %s ns, error %+.3f ps, %s\n", setup.job.c_str(),
                PulseSearch::slew_text(slew).c_str(), number(point.lookup).c_str(),
                number(point.simulated).c_str(), point.error() * 1e3, point.passes() ? "PASS" : "MISS");
    std::fflush(stdout);
  }

  result.stats = worker.stats();
  result.wall_seconds = worker.wall_seconds();
  return result;
}

std::string unseen_pulse_dict(const PulseArc &arc, bool high, const std::string &liberty,
                              const PulseUnseenResult &result, bool grid) {
  std::ostringstream out;
  out << "timing_type min_pulse_width\n";
  out << "related " << arc.related << "\n";
  out << "pin " << arc.related << "\n";
  out << "edge " << edge_word(high) << "\n";
  out << "liberty {" << liberty << "}\n";
  out << "table " << edge_word(high) << "_constraint\n";
  out << "bound_pct " << number(kPulseBoundShare * 100, "%.4g") << "\n";
  out << "bound_ps " << number(kPulseBoundFloor * 1000, "%.4g") << "\n";
  out << "ideal_ramp_ps " << number(kIdealClockRamp * 1000, "%.4g") << "\n";
  out << "point_set " << (grid ? "grid" : "given") << "\n";

  // slew, lookup and simulated in ns, error in ps, verdict
  out << "points {";
  for (size_t k = 0; k < result.points.size(); ++k) {
    const PulseUnseenPoint &point = result.points[k];
    out << (k ? " " : "") << "{" << number(point.slew, "%.10g") << " " << number(point.lookup) << " "
        << number(point.simulated) << " " << number(point.error() * 1000, "%.4f") << " "
        << (point.passes() ? "PASS" : "MISS") << "}";
  }
  out << "}\n";
  out << "transients " << result.stats.transients << "\n";
  out << "wall_seconds " << number(result.wall_seconds, "%.1f") << "\n";
  out << "analysis_seconds " << number(result.stats.analysis_seconds, "%.1f") << "\n";
  return out.str();
}

}  // namespace sneakpulse
