// ----------------------------------------------------------------------------
// table.h  two-axis lookup table
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace sneakpulse {

// values[i][j] belongs to index1[i], index2[j]; a one-axis table has index2 empty
// and values[i] holding one entry
struct Table2D {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<std::vector<double>> values;
};

}  // namespace sneakpulse
