// ----------------------------------------------------------------------------
// pin_capacitance.cpp  input pin capacitance by charge over swing
// ----------------------------------------------------------------------------
#include "char/pin_capacitance.h"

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
constexpr double settle_window = 2 * nano;
constexpr double edge_gap = 1 * nano;
constexpr double state_band = 0.01;       // share of vdd
constexpr double tail_share = 0.1;        // last share of the window
constexpr double tail_limit = 0.01;       // its charge against the whole

std::string number(double value, const char *format = "%.7g") {
  char text[40];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

}  // namespace

PinCapacitanceTiming plan_pin_capacitance(double rise_ramp, double fall_ramp) {
  for (double ramp : {rise_ramp, fall_ramp})
    if (!(ramp > 0) || !std::isfinite(ramp))
      throw Error("ramp " + number(ramp) + " s is not a positive time");

  PinCapacitanceTiming timing;
  timing.rise_ramp = rise_ramp;
  timing.fall_ramp = fall_ramp;
  timing.settle = settle_window;
  double spacing = std::max(rise_ramp, fall_ramp) + settle_window + edge_gap;
  timing.set_rise = edge_gap + rise_ramp;
  timing.set_fall = timing.set_rise + spacing;
  timing.clock_rise = timing.set_fall + spacing;
  timing.clock_fall = timing.clock_rise + spacing;
  timing.data_rise = timing.clock_fall + spacing;
  timing.data_fall = timing.data_rise + spacing;
  timing.stop = timing.data_fall + spacing;
  return timing;
}

PinCapacitanceResult run_pin_capacitance(const JobSetup &setup, const std::string &clock,
                                         const std::string &data, double slew) {
  SpiceWorker worker(setup.job, setup.run_dir);
  std::string deck = rendered_deck_path(setup);
  render_deck(setup.deck_template, setup.placeholders, deck);
  worker.load(deck, setup.settings);

  std::string context = "pins " + clock + " and " + data + ", point slew " + number(slew) + " ns";
  PinCapacitanceTiming timing;
  try {
    timing = plan_pin_capacitance(ramp_full_swing(setup.thresholds, slew, true) * nano,
                                  ramp_full_swing(setup.thresholds, slew, false) * nano);
  } catch (const Error &error) {
    worker.fail(context, error.what());
  }

  Parameters parameters{{"rise_ramp", timing.rise_ramp},   {"fall_ramp", timing.fall_ramp},
                        {"t_set_rise", timing.set_rise},   {"t_set_fall", timing.set_fall},
                        {"t_clk_rise", timing.clock_rise}, {"t_clk_fall", timing.clock_fall},
                        {"t_d_rise", timing.data_rise},    {"t_d_fall", timing.data_fall}};

  // Charge over swing of both pins from one transient
  auto run = [&](const StepControl &step) {
    worker.transient(parameters, timing.stop, context, step);
    Waveform q = worker.vector("v(q)", context);
    Waveform clock_current = worker.vector("i(vclk)", context);
    Waveform data_current = worker.vector("i(vd)", context);

    // Q holds low through every measured edge; ngspice may stop a rounding
    // short of the stop time
    try {
      check_held(q, 0, state_band * setup.vdd, timing.clock_rise - timing.rise_ramp,
                 std::min(timing.stop, q.time.back()));
    } catch (const Error &error) {
      worker.fail(context, std::string("Q is not held low: ") + error.what());
    }

    // A source's branch current flows into its positive node from the circuit,
    // so the charge that the pin draws is its negative
    auto capacitance = [&](const std::string &pin, const Waveform &current, double at,
                           double ramp, bool rising) {
      double from = at - ramp / 2;
      double to = at + ramp / 2 + timing.settle;
      double tail_from = to - tail_share * (to - from);
      std::string where = context + ", " + pin + (rising ? " rising" : " falling");
      double drawn = 0;
      double tail = 0;
      try {
        drawn = -charge(current, from, to);
        tail = -charge(current, tail_from, to);
      } catch (const Error &error) {
        worker.fail(where, error.what());
      }
      if (std::fabs(tail) > tail_limit * std::fabs(drawn))
        worker.fail(where, "pin current has not settled: " + number(tail) + " C of " +
                               number(drawn) + " C flows in the last " +
                               number(tail_share * 100, "%.0f") + "% of the window");
      double value = (rising ? drawn : -drawn) / setup.vdd * 1e12;
      if (!(value > 0))
        worker.fail(where, "charge over swing gives " + number(value) + " pF, not a capacitance");
      return value;
    };

    PinCapacitance clock_pin{
        capacitance(clock, clock_current, timing.clock_rise, timing.rise_ramp, true),
        capacitance(clock, clock_current, timing.clock_fall, timing.fall_ramp, false)};
    PinCapacitance data_pin{
        capacitance(data, data_current, timing.data_rise, timing.rise_ramp, true),
        capacitance(data, data_current, timing.data_fall, timing.fall_ramp, false)};
    return std::vector<std::pair<std::string, PinCapacitance>>{{clock, clock_pin},
                                                               {data, data_pin}};
  };

  PinCapacitanceResult result;
  result.slew = slew;
  StepControl step;
  result.pins = run(step);

  // Every figure again at half the step
  std::vector<std::pair<std::string, PinCapacitance>> halved = run(step.halved());
  result.step_check.control = step.describe();
  for (size_t i = 0; i < result.pins.size(); ++i) {
    const std::string &pin = result.pins[i].first;
    try {
      result.step_check.figures.push_back(judge_step(pin + " rise_capacitance",
                                                     result.pins[i].second.rise,
                                                     halved[i].second.rise, kCapacitanceStepBound));
      result.step_check.figures.push_back(judge_step(pin + " fall_capacitance",
                                                     result.pins[i].second.fall,
                                                     halved[i].second.fall, kCapacitanceStepBound));
    } catch (const Error &error) {
      worker.fail(context + ", step check", error.what());
    }
  }
  std::string missed = step_miss_text(result.step_check, "fF");
  if (!missed.empty()) worker.fail(context + ", step check", missed);

  result.stats = worker.stats();
  result.wall_seconds = worker.wall_seconds();
  return result;
}

std::string pin_capacitance_dict(const PinCapacitanceResult &result) {
  std::ostringstream out;
  out << "slew " << number(result.slew, "%.10g") << "\n";
  out << "pins {";
  for (size_t i = 0; i < result.pins.size(); ++i) {
    const PinCapacitance &pin = result.pins[i].second;
    out << (i ? " " : "") << result.pins[i].first << " {rise_capacitance "
        << number(pin.rise, "%.6g") << " fall_capacitance " << number(pin.fall, "%.6g")
        << " capacitance " << number(pin.mean(), "%.6g") << "}";
  }
  out << "}\n";
  out << step_check_dict(result.step_check);
  out << "transients " << result.stats.transients << "\n";
  out << "wall_seconds " << number(result.wall_seconds, "%.1f") << "\n";
  out << "analysis_seconds " << number(result.stats.analysis_seconds, "%.1f") << "\n";
  return out.str();
}

}  // namespace sneakpulse
