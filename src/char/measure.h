// ----------------------------------------------------------------------------
// measure.h  threshold, delay, slew and charge measures
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/kit_header.h"

namespace sneakpulse {

enum class Edge { rise, fall };

const char *edge_name(Edge edge);

// One vector read back from ngspice with its time scale
struct Waveform {
  std::string name;
  std::vector<double> time;
  std::vector<double> value;
};

// Throws Error naming the vector on an empty, unequal or non-increasing scale
void check_waveform(const Waveform &wave);

// Linear interpolation of the waveform at one time inside its span
double value_at(const Waveform &wave, double time);

// Time of the nth crossing of level in the direction of edge inside
// [from, to], by linear interpolation between samples
double crossing(const Waveform &wave, double level, Edge edge, double from, double to,
                int nth = 1);

// Related-pin threshold to output threshold, both from the header; the
// output crossing is the first one after the input crossing
double delay(const Waveform &input, Edge input_edge, const Waveform &output,
             Edge output_edge, double vdd, const Thresholds &thresholds, double from,
             double to);

// Slew threshold to slew threshold of the first output edge in the window,
// divided by slew_derate_from_library
double transition(const Waveform &output, Edge edge, double vdd, const Thresholds &thresholds,
                  double from, double to);

// Trapezoidal integral of a current over [from, to]
double charge(const Waveform &current, double from, double to);

// Time from which the waveform stays within band of level up to `to`;
// throws when it is outside the band at `to`
double settling_time(const Waveform &wave, double level, double band, double from, double to);

// Throws unless the waveform stays within band of level over [from, to]
void check_held(const Waveform &wave, double level, double band, double from, double to);

}  // namespace sneakpulse
