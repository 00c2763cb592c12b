// ----------------------------------------------------------------------------
// step_check.h  figures again at half the time step
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace sneakpulse {

// A figure may move by the larger of a share of its value and a floor
struct StepBound {
  double relative = 0.005;
  double floor = 0;             // in the figure's unit
};

// ns: 0.5% or 0.1 ps
constexpr StepBound kTimeStepBound{0.005, 1e-4};
// pF: 0.5%
constexpr StepBound kCapacitanceStepBound{0.005, 0};

struct StepFigure {
  std::string name;             // table or pin, and the point
  double value = 0;             // at the job's step
  double halved = 0;            // at half the step
  double bound = 0;
  double change() const;
  bool passes() const { return change() <= bound; }
};

// Throws on a value that is not finite or a bound that is negative
StepFigure judge_step(const std::string &name, double value, double halved,
                      const StepBound &bound);

struct StepCheck {
  std::string control;          // the job's step control
  std::vector<StepFigure> figures;

  // The figure with the largest change over bound; throws when there is none
  const StepFigure &worst() const;
  std::vector<StepFigure> misses() const;
};

// Empty when every figure passes; else the count and the worst figure, in
// thousandths of the figure's unit (ps of ns, fF of pF)
std::string step_miss_text(const StepCheck &check, const std::string &milli_unit);

// Result lines (Tcl dict entry step_check)
std::string step_check_dict(const StepCheck &check);

}  // namespace sneakpulse
