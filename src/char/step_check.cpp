// ----------------------------------------------------------------------------
// step_check.cpp  figures again at half the time step
// ----------------------------------------------------------------------------
#include "char/step_check.h"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "common/error.h"

namespace sneakpulse {

namespace {

std::string number(double value, const char *format = "%.7g") {
  char text[40];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

double ratio(const StepFigure &figure) {
  if (figure.bound > 0) return figure.change() / figure.bound;
  return figure.change() > 0 ? HUGE_VAL : 0;
}

}  // namespace

double StepFigure::change() const { return std::fabs(value - halved); }

StepFigure judge_step(const std::string &name, double value, double halved,
                      const StepBound &bound) {
  if (!std::isfinite(value) || !std::isfinite(halved))
    throw Error(name + ": step check has a value that is not finite (" + number(value) +
                " at the job's step, " + number(halved) + " at half of it)");
  if (!(bound.relative >= 0) || !(bound.floor >= 0))
    throw Error(name + ": step check bound is negative");
  StepFigure figure;
  figure.name = name;
  figure.value = value;
  figure.halved = halved;
  figure.bound = std::fmax(bound.relative * std::fabs(halved), bound.floor);
  return figure;
}

const StepFigure &StepCheck::worst() const {
  if (figures.empty()) throw Error("step check has no figures");
  const StepFigure *worst = &figures.front();
  for (const StepFigure &figure : figures)
    if (ratio(figure) > ratio(*worst)) worst = &figure;
  return *worst;
}

std::vector<StepFigure> StepCheck::misses() const {
  std::vector<StepFigure> missed;
  for (const StepFigure &figure : figures)
    if (!figure.passes()) missed.push_back(figure);
  return missed;
}

std::string step_miss_text(const StepCheck &check, const std::string &milli_unit) {
  std::vector<StepFigure> missed = check.misses();
  if (missed.empty()) return "";
  const StepFigure &worst = check.worst();
  return std::to_string(missed.size()) + " figures move at half the step (" + check.control +
         "), worst " + worst.name + " by " + number(worst.change() * 1000, "%.4g") + " " +
         milli_unit + " against " + number(worst.bound * 1000, "%.4g") + " " + milli_unit;
}

std::string step_check_dict(const StepCheck &check) {
  std::ostringstream out;
  out << "step_check {control {" << check.control << "} figures {";
  for (size_t i = 0; i < check.figures.size(); ++i) {
    const StepFigure &figure = check.figures[i];
    out << (i ? " " : "") << "{{" << figure.name << "} " << number(figure.value) << " "
        << number(figure.halved) << " " << number(figure.change(), "%.4g") << " "
        << number(figure.bound, "%.4g") << "}";
  }
  const StepFigure &worst = check.worst();
  out << "} worst {{" << worst.name << "} change " << number(worst.change(), "%.4g")
      << " bound " << number(worst.bound, "%.4g") << "} misses " << check.misses().size()
      << "}\n";
  return out.str();
}

}  // namespace sneakpulse
