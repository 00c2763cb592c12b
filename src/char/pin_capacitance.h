// ----------------------------------------------------------------------------
// pin_capacitance.h  input pin capacitance by charge over swing
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "char/job.h"
#include "char/spice_worker.h"
#include "char/step_check.h"

namespace sneakpulse {

// Edge placement of the transient, in seconds; edge times are 50% points
struct PinCapacitanceTiming {
  double rise_ramp = 0;
  double fall_ramp = 0;
  double settle = 0;           // charge is summed this long past each ramp
  double set_rise = 0;         // clock pulse that stores D low
  double set_fall = 0;
  double clock_rise = 0;
  double clock_fall = 0;
  double data_rise = 0;
  double data_fall = 0;
  double stop = 0;
};

PinCapacitanceTiming plan_pin_capacitance(double rise_ramp, double fall_ramp);

struct PinCapacitance {
  double rise = 0;             // pF
  double fall = 0;
  double mean() const { return 0.5 * (rise + fall); }
};

struct PinCapacitanceResult {
  double slew = 0;                                        // ns
  std::vector<std::pair<std::string, PinCapacitance>> pins;  // clock first, then data
  StepCheck step_check;                                   // every figure at half the step
  WorkerStats stats;
  double wall_seconds = 0;
};

// Charge drawn from the pin's source over the ramp and its settling, over vdd
PinCapacitanceResult run_pin_capacitance(const JobSetup &setup, const std::string &clock,
                                         const std::string &data, double slew);

std::string pin_capacitance_dict(const PinCapacitanceResult &result);

}  // namespace sneakpulse
