// ----------------------------------------------------------------------------
// clock_to_q.h  clock-to-Q tables of a flip-flop
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "char/job.h"
#include "char/refine.h"
#include "char/spice_worker.h"
#include "char/step_check.h"

namespace sneakpulse {

// Edge placement of one transient, in seconds; edge times are 50% points
struct ClockToQTiming {
  double clock_rise_ramp = 0;
  double clock_fall_ramp = 0;
  double data_rise_ramp = 0;
  double data_fall_ramp = 0;
  double setup = 0;            // data 50% to the capturing clock 50%
  double hold = 0;             // clock 50% to the next data 50%
  double period = 0;
  double clock_rise[3] = {0, 0, 0};
  double clock_fall[3] = {0, 0, 0};
  double data_rise = 0;
  double data_fall = 0;
  double stop = 0;
};

// Data is placed its own ramp plus the clock's ramp plus 2 ns before the
// capturing edge and held at least as long; settle is the time Q needs after
// the clock's 50% point
ClockToQTiming plan_clock_to_q(double clock_rise_ramp, double clock_fall_ramp,
                               double data_rise_ramp, double data_fall_ramp, double settle);

struct ClockToQArc {
  std::string related;          // CLK
  std::string pin;              // Q
  std::vector<double> slews;    // ns, index_1
  std::vector<double> loads;    // pF, index_2
};

struct SettleFit {
  double load_low = 0;          // pF
  double settle_low = 0;        // s
  double load_high = 0;
  double settle_high = 0;
  double allowance(double load) const;  // s, with margin
};

struct ClockToQResult {
  RefineResult tables;          // ns, pF
  SettleFit settle;
  StepCheck step_check;         // at clock_to_q_step_points
  WorkerStats stats;
  double wall_seconds = 0;
};

// Points run again at half the step, (slew, load): the smallest load at every
// slew, the largest load at the first and last slew, the geometric midpoint
// of the first slew interval at the smallest load, and a point a third of the
// way in log through the first interval of both axes, which lies off the grid
// and off every midpoint
std::vector<std::pair<double, double>> clock_to_q_step_points(const std::vector<double> &slews,
                                                              const std::vector<double> &loads);

// With step_check_only, the table is not measured and only the points of the
// step check are run, at the job's step and at half of it
ClockToQResult run_clock_to_q(const JobSetup &setup, const ClockToQArc &arc,
                              bool step_check_only = false);

// Result lines (Tcl dict body) in the kit's units
std::string clock_to_q_dict(const ClockToQArc &arc, const ClockToQResult &result);
std::string step_check_only_dict(const ClockToQResult &result);

}  // namespace sneakpulse
