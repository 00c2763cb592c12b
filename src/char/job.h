// ----------------------------------------------------------------------------
// job.h  what every characterisation job is given
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/kit_header.h"

namespace sneakpulse {

struct JobSetup {
  std::string job;                                  // kind-corner-cell-job
  std::string run_dir;
  std::string deck_template;
  std::map<std::string, std::string> placeholders;  // MODELS SECTION NETLIST CELL PORTS VDD TEMP
  std::vector<std::string> settings;                // the kit's spinit commands
  double vdd = 0;                                   // volts
  Thresholds thresholds;
};

// Deck path in the run folder, named as its template
std::string rendered_deck_path(const JobSetup &setup);

}  // namespace sneakpulse
