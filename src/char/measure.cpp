// ----------------------------------------------------------------------------
// measure.cpp  threshold, delay, slew and charge measures
// ----------------------------------------------------------------------------
#include "char/measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.h"

namespace sneakpulse {

namespace {

std::string ns(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g ns", seconds * 1e9);
  return text;
}

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

void check_window(const Waveform &wave, double from, double to) {
  check_waveform(wave);
  if (!(to > from))
    throw Error(wave.name + ": measure window " + ns(from) + " to " + ns(to) + " is empty");
  if (from < wave.time.front() || to > wave.time.back())
    throw Error(wave.name + ": measure window " + ns(from) + " to " + ns(to) +
                " lies outside the simulated " + ns(wave.time.front()) + " to " +
                ns(wave.time.back()));
}

double input_pct(const Thresholds &thresholds, Edge edge) {
  return edge == Edge::rise ? thresholds.input_rise_pct : thresholds.input_fall_pct;
}

double output_pct(const Thresholds &thresholds, Edge edge) {
  return edge == Edge::rise ? thresholds.output_rise_pct : thresholds.output_fall_pct;
}

}  // namespace

const char *edge_name(Edge edge) { return edge == Edge::rise ? "rising" : "falling"; }

void check_waveform(const Waveform &wave) {
  if (wave.time.empty()) throw Error(wave.name + ": vector is empty");
  if (wave.time.size() != wave.value.size())
    throw Error(wave.name + ": " + std::to_string(wave.value.size()) + " values for " +
                std::to_string(wave.time.size()) + " time points");
  for (size_t i = 0; i < wave.time.size(); ++i) {
    if (!std::isfinite(wave.time[i]) || !std::isfinite(wave.value[i]))
      throw Error(wave.name + ": sample " + std::to_string(i) + " is not finite");
    if (i > 0 && !(wave.time[i] > wave.time[i - 1]))
      throw Error(wave.name + ": time does not increase at sample " + std::to_string(i));
  }
}

double value_at(const Waveform &wave, double time) {
  check_waveform(wave);
  if (time < wave.time.front() || time > wave.time.back())
    throw Error(wave.name + ": " + ns(time) + " lies outside the simulated " +
                ns(wave.time.front()) + " to " + ns(wave.time.back()));
  size_t upper = std::upper_bound(wave.time.begin(), wave.time.end(), time) - wave.time.begin();
  if (upper == wave.time.size()) return wave.value.back();
  size_t lower = upper - 1;
  double share = (time - wave.time[lower]) / (wave.time[upper] - wave.time[lower]);
  return wave.value[lower] + share * (wave.value[upper] - wave.value[lower]);
}

double crossing(const Waveform &wave, double level, Edge edge, double from, double to,
                int nth) {
  check_window(wave, from, to);
  if (nth < 1) throw Error(wave.name + ": crossing number " + std::to_string(nth) + " is not positive");

  int found = 0;
  for (size_t i = 0; i + 1 < wave.time.size(); ++i) {
    if (wave.time[i + 1] < from) continue;
    if (wave.time[i] > to) break;
    double before = wave.value[i];
    double after = wave.value[i + 1];
    bool crosses = edge == Edge::rise ? (before < level && after >= level)
                                      : (before > level && after <= level);
    if (!crosses) continue;
    double time = wave.time[i] + (level - before) / (after - before) *
                                     (wave.time[i + 1] - wave.time[i]);
    if (time < from || time > to) continue;
    if (++found == nth) return time;
  }
  throw Error(wave.name + ": " + (found ? "only " + std::to_string(found) : std::string("no")) +
              " " + edge_name(edge) + " crossing" + (found ? "s" : "") + " of " + number(level) +
              " between " + ns(from) + " and " + ns(to) +
              (nth > 1 ? ", crossing " + std::to_string(nth) + " wanted" : ""));
}

double delay(const Waveform &input, Edge input_edge, const Waveform &output,
             Edge output_edge, double vdd, const Thresholds &thresholds, double from,
             double to) {
  double start = crossing(input, input_pct(thresholds, input_edge) / 100.0 * vdd, input_edge,
                          from, to);
  double end = crossing(output, output_pct(thresholds, output_edge) / 100.0 * vdd,
                        output_edge, start, to);
  return end - start;
}

double transition(const Waveform &output, Edge edge, double vdd, const Thresholds &thresholds,
                  double from, double to) {
  if (!(thresholds.slew_derate > 0))
    throw Error("slew_derate_from_library " + number(thresholds.slew_derate) +
                " is not positive");
  double lower_pct = edge == Edge::rise ? thresholds.slew_lower_rise_pct
                                        : thresholds.slew_lower_fall_pct;
  double upper_pct = edge == Edge::rise ? thresholds.slew_upper_rise_pct
                                        : thresholds.slew_upper_fall_pct;
  double lower = lower_pct / 100.0 * vdd;
  double upper = upper_pct / 100.0 * vdd;

  // A falling edge passes the upper threshold first
  double first = crossing(output, edge == Edge::rise ? lower : upper, edge, from, to);
  double second = crossing(output, edge == Edge::rise ? upper : lower, edge, first, to);
  return (second - first) / thresholds.slew_derate;
}

double charge(const Waveform &current, double from, double to) {
  check_window(current, from, to);
  double total = 0;
  double last_time = from;
  double last_value = value_at(current, from);
  for (size_t i = 0; i < current.time.size(); ++i) {
    if (current.time[i] <= from) continue;
    if (current.time[i] >= to) break;
    total += 0.5 * (last_value + current.value[i]) * (current.time[i] - last_time);
    last_time = current.time[i];
    last_value = current.value[i];
  }
  total += 0.5 * (last_value + value_at(current, to)) * (to - last_time);
  return total;
}

double settling_time(const Waveform &wave, double level, double band, double from, double to) {
  check_window(wave, from, to);
  double end_value = value_at(wave, to);
  if (std::fabs(end_value - level) > band)
    throw Error(wave.name + ": " + number(end_value) + " at " + ns(to) + " has not settled to " +
                number(level) + " +/- " + number(band));

  // Last sample outside the band, then the band edge between it and the next
  double next_time = to;
  double next_value = end_value;
  for (size_t i = wave.time.size(); i-- > 0;) {
    if (wave.time[i] >= to) continue;
    if (wave.time[i] <= from) break;
    double value = wave.value[i];
    if (std::fabs(value - level) > band) {
      double edge = value > level ? level + band : level - band;
      return wave.time[i] + (edge - value) / (next_value - value) * (next_time - wave.time[i]);
    }
    next_time = wave.time[i];
    next_value = value;
  }
  double start_value = value_at(wave, from);
  if (std::fabs(start_value - level) > band) {
    double edge = start_value > level ? level + band : level - band;
    return from + (edge - start_value) / (next_value - start_value) * (next_time - from);
  }
  return from;
}

void check_held(const Waveform &wave, double level, double band, double from, double to) {
  check_window(wave, from, to);
  auto report = [&](double time, double value) {
    throw Error(wave.name + ": " + number(value) + " at " + ns(time) + " lies outside " +
                number(level) + " +/- " + number(band) + " held from " + ns(from) + " to " +
                ns(to));
  };
  for (double time : {from, to}) {
    double value = value_at(wave, time);
    if (std::fabs(value - level) > band) report(time, value);
  }
  for (size_t i = 0; i < wave.time.size(); ++i) {
    if (wave.time[i] <= from) continue;
    if (wave.time[i] >= to) break;
    if (std::fabs(wave.value[i] - level) > band) report(wave.time[i], wave.value[i]);
  }
}

}  // namespace sneakpulse
