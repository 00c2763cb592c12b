// ----------------------------------------------------------------------------
// lookup.h  table lookup as OpenSTA does it
// ----------------------------------------------------------------------------
#pragma once

#include "common/table.h"

namespace sneakpulse {

// Bilinear inside the grid, linear extrapolation from the end intervals
// outside it (below the first row for an ideal clock)
double lookup(const Table2D &table, double x1, double x2);

// Throws Error on an empty table, an index that does not increase or a
// value row of the wrong length
void check_table(const Table2D &table);

}  // namespace sneakpulse
