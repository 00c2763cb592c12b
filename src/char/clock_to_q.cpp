// ----------------------------------------------------------------------------
// clock_to_q.cpp  clock-to-Q tables of a flip-flop
// ----------------------------------------------------------------------------
#include "char/clock_to_q.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "char/deck.h"
#include "char/measure.h"
#include "common/error.h"

namespace sneakpulse {

namespace {

constexpr double nano = 1e-9;
constexpr double pico_farad = 1e-12;

constexpr double edge_margin = 2 * nano;       // beyond both ramps, setup and hold
constexpr double edge_gap = 0.5 * nano;        // clock falling ramp to the next data ramp
constexpr double settle_band = 0.01;           // share of vdd
constexpr double settle_margin = 1.5;
constexpr double settle_floor = 0.2 * nano;
constexpr double first_guess = 2 * nano;       // calibration allowance at no load
constexpr double first_guess_per_pf = 20 * nano;
constexpr int doublings = 3;
constexpr int progress_every = 25;            // points a progress line

const std::vector<std::string> table_names{"cell_rise", "cell_fall", "rise_transition",
                                           "fall_transition"};

std::string number(double value, const char *format = "%.7g") {
  char text[40];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string point_context(const ClockToQArc &arc, double slew, double load) {
  return "arc " + arc.related + " to " + arc.pin + ", point slew " + number(slew) +
         " ns load " + number(load) + " pF";
}

struct PointOutcome {
  PointValues values;           // ns
  double settle = 0;            // s after the clock's 50% point, worst edge
  std::string unsettled;        // calibration only: why the point failed
};

class PointRunner {
 public:
  PointRunner(const JobSetup &setup, const ClockToQArc &arc, SpiceWorker &worker)
      : setup_(setup), arc_(arc), worker_(worker) {
    double data_slew = arc.slews.front();
    data_rise_ramp_ = ramp_full_swing(setup.thresholds, data_slew, true) * nano;
    data_fall_ramp_ = ramp_full_swing(setup.thresholds, data_slew, false) * nano;
  }

  PointOutcome run(double slew, double load, double settle, bool calibrating,
                   const StepControl &control = StepControl()) {
    std::string context = point_context(arc_, slew, load);
    const Thresholds &thresholds = setup_.thresholds;
    double vdd = setup_.vdd;
    ClockToQTiming timing;
    try {
      timing = plan_clock_to_q(ramp_full_swing(thresholds, slew, true) * nano,
                               ramp_full_swing(thresholds, slew, false) * nano,
                               data_rise_ramp_, data_fall_ramp_, settle);
    } catch (const Error &error) {
      worker_.fail(context, error.what());
    }

    Parameters parameters{{"load", load * pico_farad},
                          {"clk_rise_ramp", timing.clock_rise_ramp},
                          {"clk_fall_ramp", timing.clock_fall_ramp},
                          {"d_rise_ramp", timing.data_rise_ramp},
                          {"d_fall_ramp", timing.data_fall_ramp},
                          {"t_c1", timing.clock_rise[0]},
                          {"t_c2", timing.clock_rise[1]},
                          {"t_c3", timing.clock_rise[2]},
                          {"t_f1", timing.clock_fall[0]},
                          {"t_f2", timing.clock_fall[1]},
                          {"t_f3", timing.clock_fall[2]},
                          {"t_dr", timing.data_rise},
                          {"t_df", timing.data_fall}};
    worker_.transient(parameters, timing.stop, context, control);
    Waveform clock = worker_.vector("v(clk)", context);
    Waveform q = worker_.vector("v(q)", context);

    // ngspice may stop a rounding short of the stop time that it was given
    double end = std::min(timing.stop, q.time.back());
    PointOutcome outcome;
    double band = settle_band * vdd;
    double cr = timing.clock_rise_ramp;
    double next_rise = timing.data_rise - timing.data_rise_ramp / 2;
    double next_fall = timing.data_fall - timing.data_fall_ramp / 2;
    std::string step;
    try {
      // First edge stores D low
      step = "Q is not low before the second clock edge: ";
      double settled = settling_time(q, 0, band, timing.clock_rise[0], next_rise);
      check_held(q, 0, band, next_rise, timing.clock_rise[1] - cr / 2);
      outcome.settle = settled - timing.clock_rise[0];

      // Second edge stores D high
      step = "";
      double from = timing.clock_rise[1] - cr;
      outcome.values["cell_rise"] =
          delay(clock, Edge::rise, q, Edge::rise, vdd, thresholds, from, next_fall) / nano;
      outcome.values["rise_transition"] =
          transition(q, Edge::rise, vdd, thresholds, from, next_fall) / nano;
      step = "Q has not settled high before the next data edge: ";
      settled = settling_time(q, vdd, band, timing.clock_rise[1], next_fall);
      check_held(q, vdd, band, next_fall, timing.clock_rise[2] - cr / 2);
      outcome.settle = std::max(outcome.settle, settled - timing.clock_rise[1]);

      // Third edge stores D low
      step = "";
      from = timing.clock_rise[2] - cr;
      outcome.values["cell_fall"] =
          delay(clock, Edge::rise, q, Edge::fall, vdd, thresholds, from, end) / nano;
      outcome.values["fall_transition"] =
          transition(q, Edge::fall, vdd, thresholds, from, end) / nano;
      step = "Q has not settled low before the end: ";
      settled = settling_time(q, 0, band, timing.clock_rise[2], end);
      outcome.settle = std::max(outcome.settle, settled - timing.clock_rise[2]);
    } catch (const Error &error) {
      if (!calibrating) worker_.fail(context, step + error.what());
      outcome.unsettled = step + error.what();
      worker_.note(context + ", settling calibration: " + outcome.unsettled);
    }
    return outcome;
  }

 private:
  const JobSetup &setup_;
  const ClockToQArc &arc_;
  SpiceWorker &worker_;
  double data_rise_ramp_ = 0;
  double data_fall_ramp_ = 0;
};

// Settling at the slowest slew and the two extreme loads, each from a
// generous allowance that doubles until Q settles
SettleFit calibrate(const ClockToQArc &arc, PointRunner &runner, SpiceWorker &worker) {
  SettleFit fit;
  double slew = arc.slews.back();
  for (int end = 0; end < 2; ++end) {
    double load = end ? arc.loads.back() : arc.loads.front();
    double allowance = first_guess + first_guess_per_pf * load;
    PointOutcome outcome;
    for (int attempt = 0; attempt <= doublings; ++attempt) {
      outcome = runner.run(slew, load, allowance, true);
      if (outcome.unsettled.empty()) break;
      if (attempt < doublings) allowance *= 2;
    }
    if (!outcome.unsettled.empty())
      worker.fail(point_context(arc, slew, load),
                  "settling calibration failed after " + std::to_string(doublings) +
                      " doublings to " + number(allowance / nano) + " ns: " + outcome.unsettled);
    (end ? fit.load_high : fit.load_low) = load;
    (end ? fit.settle_high : fit.settle_low) = outcome.settle;
  }
  worker.note("settling at slew " + number(slew) + " ns: " + number(fit.settle_low / nano) +
              " ns at " + number(fit.load_low) + " pF, " + number(fit.settle_high / nano) +
              " ns at " + number(fit.load_high) + " pF");
  return fit;
}

}  // namespace

// ----------------------------------------------------------------------------
// Edge plan
// ----------------------------------------------------------------------------
ClockToQTiming plan_clock_to_q(double clock_rise_ramp, double clock_fall_ramp,
                               double data_rise_ramp, double data_fall_ramp, double settle) {
  for (double ramp : {clock_rise_ramp, clock_fall_ramp, data_rise_ramp, data_fall_ramp})
    if (!(ramp > 0) || !std::isfinite(ramp))
      throw Error("ramp " + number(ramp) + " s is not a positive time");
  if (!(settle >= 0) || !std::isfinite(settle))
    throw Error("settling allowance " + number(settle) + " s is not a time");

  ClockToQTiming timing;
  timing.clock_rise_ramp = clock_rise_ramp;
  timing.clock_fall_ramp = clock_fall_ramp;
  timing.data_rise_ramp = data_rise_ramp;
  timing.data_fall_ramp = data_fall_ramp;

  double data_ramp = std::max(data_rise_ramp, data_fall_ramp);
  timing.setup = data_ramp + clock_rise_ramp + edge_margin;
  double clock_high = std::max(timing.setup, (clock_rise_ramp + clock_fall_ramp) / 2 + edge_margin);
  timing.hold = std::max({timing.setup, clock_high + clock_fall_ramp / 2 + edge_gap + data_ramp / 2,
                          settle + data_ramp / 2});
  timing.period = timing.hold + timing.setup;

  for (int k = 0; k < 3; ++k) {
    timing.clock_rise[k] = timing.setup + k * timing.period;
    timing.clock_fall[k] = timing.clock_rise[k] + clock_high;
  }
  timing.data_rise = timing.clock_rise[0] + timing.hold;
  timing.data_fall = timing.clock_rise[1] + timing.hold;
  timing.stop = timing.clock_rise[2] + timing.hold;
  return timing;
}

std::vector<std::pair<double, double>> clock_to_q_step_points(const std::vector<double> &slews,
                                                              const std::vector<double> &loads) {
  if (slews.empty() || loads.empty()) throw Error("step check points: a clock-to-Q axis is empty");
  std::vector<std::pair<double, double>> points;
  for (double slew : slews) points.push_back({slew, loads.front()});
  if (loads.size() > 1) {
    points.push_back({slews.front(), loads.back()});
    if (slews.size() > 1) points.push_back({slews.back(), loads.back()});
  }
  if (slews.size() > 1) points.push_back({std::sqrt(slews[0] * slews[1]), loads.front()});
  if (slews.size() > 1 && loads.size() > 1)
    points.push_back({std::cbrt(slews[0] * slews[0] * slews[1]), std::cbrt(loads[0] * loads[0] * loads[1])});
  return points;
}

double SettleFit::allowance(double load) const {
  double settle = settle_high;
  if (load_high > load_low)
    settle = settle_low + (settle_high - settle_low) * (load - load_low) / (load_high - load_low);
  return settle_margin * std::max(settle, 0.0) + settle_floor;
}

// ----------------------------------------------------------------------------
// Job
// ----------------------------------------------------------------------------
ClockToQResult run_clock_to_q(const JobSetup &setup, const ClockToQArc &arc,
                              bool step_check_only) {
  if (arc.slews.empty() || arc.loads.empty())
    throw Error("job " + setup.job + ": arc " + arc.related + " to " + arc.pin +
                " has an empty slew or load index");

  SpiceWorker worker(setup.job, setup.run_dir);
  std::string deck = rendered_deck_path(setup);
  render_deck(setup.deck_template, setup.placeholders, deck);
  worker.load(deck, setup.settings);

  PointRunner runner(setup, arc, worker);
  ClockToQResult result;
  result.settle = calibrate(arc, runner, worker);

  const SettleFit &fit = result.settle;
  PointMeasure measure = [&](double slew, double load) {
    return runner.run(slew, load, fit.allowance(load), false).values;
  };
  RefineProgress progress = [&](int done, int left) {
    if (done % progress_every == 0 || left == 0) {
      std::printf("%s: %d points done, %d left\n", setup.job.c_str(), done, left);
      std::fflush(stdout);
    }
  };
  if (!step_check_only) {
    try {
      result.tables =
          measure_and_refine(arc.slews, arc.loads, table_names, measure, RefineLimits(), progress);
    } catch (const Error &error) {
      worker.pass_on("arc " + arc.related + " to " + arc.pin + ", refinement", error);
    }
  }

  // Fixed points again at half the step; a point off the final grid is run
  // at the job's step too
  StepControl step;
  result.step_check.control = step.describe();
  for (const auto &[slew, load] : clock_to_q_step_points(arc.slews, arc.loads)) {
    bool on_grid = false;
    size_t i = 0, j = 0;
    if (!step_check_only) {
      const Table2D &table = result.tables.tables.at(table_names.front());
      i = std::find(table.index1.begin(), table.index1.end(), slew) - table.index1.begin();
      j = std::find(table.index2.begin(), table.index2.end(), load) - table.index2.begin();
      on_grid = i < table.index1.size() && j < table.index2.size();
    }
    PointValues values = on_grid ? PointValues() : measure(slew, load);
    PointValues halved = runner.run(slew, load, fit.allowance(load), false, step.halved()).values;
    for (const std::string &name : table_names) {
      double value = on_grid ? result.tables.tables.at(name).values[i][j] : values.at(name);
      std::string figure = name + " at " + number(slew) + " ns " + number(load) + " pF";
      try {
        result.step_check.figures.push_back(
            judge_step(figure, value, halved.at(name), kTimeStepBound));
      } catch (const Error &error) {
        worker.fail("arc " + arc.related + " to " + arc.pin + ", step check", error.what());
      }
    }
  }
  std::string missed = step_miss_text(result.step_check, "ps");
  if (!missed.empty()) worker.fail("arc " + arc.related + " to " + arc.pin + ", step check", missed);

  result.stats = worker.stats();
  result.wall_seconds = worker.wall_seconds();
  return result;
}

// ----------------------------------------------------------------------------
// Result
// ----------------------------------------------------------------------------
std::string clock_to_q_dict(const ClockToQArc &arc, const ClockToQResult &result) {
  const RefineResult &tables = result.tables;
  auto list = [](const std::vector<double> &values, const char *format) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : " ") + number(value, format);
    return "{" + text + "}";
  };

  std::ostringstream out;
  out << "related " << arc.related << "\n";
  out << "pin " << arc.pin << "\n";
  out << "index_1 " << list(tables.index_1, "%.10g") << "\n";
  out << "index_2 " << list(tables.index_2, "%.10g") << "\n";
  for (const std::string &name : table_names) {
    out << name << " {";
    const Table2D &table = tables.tables.at(name);
    for (size_t i = 0; i < table.values.size(); ++i)
      out << (i ? " " : "") << list(table.values[i], "%.7g");
    out << "}\n";
  }

  out << "refinement {added_1 " << list(tables.added_1, "%.10g") << " added_2 "
      << list(tables.added_2, "%.10g") << " checked " << tables.checked << " worst {";
  bool first = true;
  for (const std::string &name : table_names) {
    auto worst = tables.worst.find(name);
    if (worst == tables.worst.end()) continue;
    const RefineError &error = worst->second;
    double percent = error.simulated != 0 ? 100 * error.error / std::fabs(error.simulated) : 0;
    out << (first ? "" : " ") << name << " {error_ps " << number(error.error * 1000, "%.4g")
        << " error_pct " << number(percent, "%.3g") << " at {" << number(error.x1, "%.10g")
        << " " << number(error.x2, "%.10g") << "}}";
    first = false;
  }
  out << "} misses {";
  for (size_t i = 0; i < tables.misses.size(); ++i) out << (i ? " " : "") << tables.misses[i];
  out << "}}\n";

  out << step_check_dict(result.step_check);
  out << "transients " << result.stats.transients << "\n";
  out << "wall_seconds " << number(result.wall_seconds, "%.1f") << "\n";
  out << "analysis_seconds " << number(result.stats.analysis_seconds, "%.1f") << "\n";
  return out.str();
}

std::string step_check_only_dict(const ClockToQResult &result) {
  std::ostringstream out;
  out << step_check_dict(result.step_check);
  out << "transients " << result.stats.transients << "\n";
  out << "wall_seconds " << number(result.wall_seconds, "%.1f") << "\n";
  return out.str();
}

}  // namespace sneakpulse
