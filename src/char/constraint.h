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
#include "char/unseen.h"

namespace sneakpulse {

// ns: 0.3 ps, a tenth of the 3 ps bound of the unseen points
constexpr StepBound kConstraintStepBound{0, 3e-4};

// Midpoints are held to half the unseen bound, ns. The other half is left for
// the points between the checked midpoints and for a second testbench.
constexpr double kMidpointBound = 1.5e-3;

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

// Absolute bound of kMidpointBound, at most 8 points an axis and 12 in all,
// so a table never holds more than 121 grid points
RefineLimits constraint_refine_limits();

// A larger skew passes, so the point lies within bound of the lookup exactly
// when lookup - bound fails and lookup + bound passes (two runs)
bool within_bound(const PassRule &rule, double lookup, double bound);

// Points of the final grid run again at half the step, (related,
// constrained) in ns: the first and last grid point, the arithmetic midpoint
// of the second constrained interval at the first related slew, and the first
// unseen point
std::vector<std::pair<double, double>> constraint_step_points(const std::vector<double> &related,
                                                              const std::vector<double> &constrained);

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

// ----------------------------------------------------------------------------
// Written table at points off its grid
// ----------------------------------------------------------------------------
struct UnseenPointCheck {
  double related = 0;          // ns
  double constrained = 0;      // ns
  UnseenCheck check;
};

struct UnseenTableResult {
  std::vector<UnseenPointCheck> points;
  WorkerStats stats;
  double wall_seconds = 0;
};

// Each point is decided against the table and searched for its error. With
// off_grid, a point on an index value of the table is an error.
UnseenTableResult run_unseen(const JobSetup &setup, const ConstraintArc &arc, const Table2D &table,
                             const std::vector<std::pair<double, double>> &points, bool off_grid);
// point_set is grid for the unseen points of the table's own grid, else given
std::string unseen_dict(const ConstraintArc &arc, const std::string &liberty,
                        const UnseenTableResult &result, bool grid);

// A point lies on an index value within a relative 1e-9
bool on_index(const std::vector<double> &index, double value);

// ----------------------------------------------------------------------------
// Pulse widths
// ----------------------------------------------------------------------------
struct PulseArc {
  std::string related;         // CLK
  std::string output;          // Q
  std::vector<double> slews;   // ns
  double data_slew = 0;        // ns
  double load = 0;             // pF
  double degrade_pct = 0;
};

// Midpoints and the ideal clock are held to half the bound, 2.5% or 1 ps,
// with at most 8 index points added. A bend inside an interval leaves at
// most twice the error of its arithmetic midpoint.
RefineLimits pulse_refine_limits();

// Slews run again at half the step (ns): the first and last index point,
// the ideal clock, the arithmetic midpoint of the first interval and the
// fixed unseen slew
std::vector<double> pulse_step_slews(const std::vector<double> &index);

// Widths at an unseen slew (ns)
struct PulseWidths {
  double slew = 0;
  double high = 0;
  double low = 0;
};

struct PulseResult {
  RefineResult table;          // tables "high" and "low", index_2 the data slew
  std::vector<double> reference;   // ns, Q rising, at each slew of the final grid
  std::vector<PulseWidths> unseen;
  StepCheck step_check;
  int searches = 0;
  WorkerStats stats;
  double wall_seconds = 0;
};

PulseResult run_min_pulse_width(const JobSetup &setup, const PulseArc &arc);
std::string pulse_dict(const PulseArc &arc, const PulseResult &result);

// ----------------------------------------------------------------------------
// Written pulse-width table at points off its grid
// ----------------------------------------------------------------------------
struct PulseUnseenPoint {
  double slew = 0;             // ns, 0 for the ideal clock
  double lookup = 0;           // ns
  double simulated = 0;        // ns, wider of the two data levels
  bool data_rises = false;     // level of the wider pulse
  double error() const { return lookup - simulated; }
  bool passes() const;
};

struct PulseUnseenResult {
  std::vector<PulseUnseenPoint> points;
  WorkerStats stats;
  double wall_seconds = 0;
};

// high picks the rise_constraint table (the high pulse), else the
// fall_constraint one. With off_grid, a slew on the table's index is an error.
PulseUnseenResult run_unseen_pulse(const JobSetup &setup, const PulseArc &arc, bool high,
                                   const Table2D &table, const std::vector<double> &slews,
                                   bool off_grid);
std::string unseen_pulse_dict(const PulseArc &arc, bool high, const std::string &liberty,
                              const PulseUnseenResult &result, bool grid);

}  // namespace sneakpulse
