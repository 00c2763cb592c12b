// ----------------------------------------------------------------------------
// liberty_table.h  tables and timing groups of a Liberty cell
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/table.h"
#include "liberty/liberty_parser.h"

namespace sneakpulse {

// A timing group with the pin group that holds it
struct LibertyTiming {
  std::string pin;
  const LibertyGroup *group = nullptr;
};

const LibertyGroup &liberty_cell(const LibertyFile &file, const std::string &cell);
std::vector<LibertyTiming> liberty_timings(const LibertyGroup &cell);

// Index vectors of a table group, its own or else its template's
void liberty_table_index(const LibertyFile &file, const LibertyGroup &table,
                         std::vector<double> &index_1, std::vector<double> &index_2);

// Index vectors and values; needs a file read with values kept
Table2D liberty_table(const LibertyFile &file, const LibertyGroup &table);

// One table of one of the project's own Liberty files
Table2D read_liberty_table(const std::string &path, const std::string &cell,
                           const std::string &pin, const std::string &related_pin,
                           const std::string &timing_type, const std::string &table);

}  // namespace sneakpulse
