// ----------------------------------------------------------------------------
// constraint.h  setup, hold and pulse-width searches of a flip-flop
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "char/bisect.h"
#include "char/job.h"
#include "char/measure.h"
#include "char/refine.h"
#include "char/spice_worker.h"
#include "char/step_check.h"

namespace sneakpulse {

// ns: 0.3 ps, a tenth of the 3 ps bound of the unseen points
constexpr StepBound kConstraintStepBound{0, 3e-4};

// Bound of the midpoints and of the unseen points, ns
constexpr double kConstraintBound = 3e-3;

// ----------------------------------------------------------------------------
// Stimulus
// ----------------------------------------------------------------------------
// setup: D moves from the stored level to the new one `skew` before the
// capturing edge. hold: D takes the level to capture well before the edge and
// leaves it `skew` after. pulse_high: the capturing edge is followed `skew`
// later by the falling edge. pulse_low: the capturing edge ends a low pulse
// `skew` wide. Edge times are 50% points, and a pulse is never narrower than
// its full-swing ramps.
enum class ConstraintTest { setup, hold, pulse_high, pulse_low };

const char *test_name(ConstraintTest test);

// Full-swing ramps, s
struct Ramps {
  double clock_rise = 0;
  double clock_fall = 0;
  double data_rise = 0;
  double data_fall = 0;
};

// Piecewise-linear corners, time in s and level as a share of vdd
using Corners = std::vector<std::pair<double, double>>;

struct ConstraintPlan {
  Corners clock;
  Corners data;
  double capture = 0;          // 50% point of the capturing clock edge
  double first_capture = 0;    // 50% point of the edge that stores the old level
  double stop = 0;
  bool q_rises = false;        // Q's edge at the capture
};

// data_rises names the table's edge: the data edge of setup, the edge that
// leaves the captured level in hold, the new level of a pulse test.
// reference is the clock-to-Q that bounds the settling windows (s).
ConstraintPlan plan_constraint(ConstraintTest test, bool data_rises, double skew,
                               const Ramps &ramps, double reference);

// Data 50% point before the clock 50% point for a reference run
double far_lead(const Ramps &ramps, bool data_rises);

// A full-swing pulse between two 50% points; a pulse narrower than its ramps
// is an error
Corners pulse_corners(double start, double end, double lead_ramp, double trail_ramp,
                      bool high);

// ----------------------------------------------------------------------------
// Pass rule on one transient
// ----------------------------------------------------------------------------
struct Verdict {
  bool passes = false;
  double delay = 0;            // clock-to-Q, s, where Q crossed
  std::string reason;          // why it failed
};

// Q must cross its output threshold toward the new level no later than
// (1 + degrade/100) x reference after the clock's input threshold, then
// enter and stay within 10% of vdd of that level up to the stop. Throws when
// Q did not hold the stored level before the capture.
Verdict judge_capture(const Waveform &clock, const Waveform &q, const ConstraintPlan &plan,
                      double vdd, const Thresholds &thresholds, double reference,
                      double degrade_pct);

// ----------------------------------------------------------------------------
// Jobs
// ----------------------------------------------------------------------------
struct ConstraintArc {
  std::string related;                   // CLK
  std::string pin;                       // D
  std::string output;                    // Q
  std::string timing_type;               // setup_rising, hold_rising
  ConstraintTest test = ConstraintTest::setup;
  bool data_rises = true;                // rise_constraint
  std::vector<double> related_slews;     // ns
  std::vector<double> constrained_slews; // ns
  double load = 0;                       // pF on Q
  double degrade_pct = 0;
};

// Warm-start value at a point from the points solved so far: the
// parallelogram over the nearest solved corner, else a line along a solved
// row or column, else the nearest solved point; none when nothing is solved
std::optional<double> predict_from(const std::map<std::pair<double, double>, double> &solved,
                                   double x1, double x2);

// Fixed points off the grid, (related, constrained) in ns
const std::vector<std::pair<double, double>> &unseen_points();

struct UnseenPoint {
  double related = 0;
  double constrained = 0;
  double simulated = 0;        // ns
};

struct ConstraintResult {
  RefineResult table;          // one table, "values"
  std::vector<double> reference;   // ns, at each related slew of the final grid
  std::vector<UnseenPoint> unseen;
  StepCheck step_check;
  int searches = 0;
  WorkerStats stats;
  double wall_seconds = 0;
};

ConstraintResult run_constraint(const JobSetup &setup, const ConstraintArc &arc);
std::string constraint_dict(const ConstraintArc &arc, const ConstraintResult &result);

struct PulseArc {
  std::string related;         // CLK
  std::string output;          // Q
  std::vector<double> slews;   // ns
  double data_slew = 0;        // ns
  double load = 0;             // pF
  double degrade_pct = 0;
};

struct PulseResult {
  std::vector<double> high;    // ns, worse of the two data levels
  std::vector<double> low;
  std::vector<double> reference;   // ns, Q rising
  StepCheck step_check;
  int searches = 0;
  WorkerStats stats;
  double wall_seconds = 0;
};

PulseResult run_min_pulse_width(const JobSetup &setup, const PulseArc &arc);
std::string pulse_dict(const PulseArc &arc, const PulseResult &result);

}  // namespace sneakpulse
