// ----------------------------------------------------------------------------
// netlist_check.h  extraction files held to Magic's own netlist
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "rcnet/ext_file.h"

namespace sneakpulse {

// ext2spice prints a capacitor in units of its SI suffix cut to five
// decimals, and one below 1 aF as 0 (ext2spice.c, esSIvalue). A resistor
// is printed with six significant digits (%g).
constexpr double kNetlistCapacitorDecimal = 1e-5;
constexpr double kNetlistZeroAf = 1.0;

// Magic 8.3.629 printed every resistor of the block 0.5 mohm above its
// .res.ext figure
constexpr double kNetlistResistorOhms = 0.5e-3;

// Single-precision values of ext2spice
constexpr double kNetlistRelative = 1e-6;

// ----------------------------------------------------------------------------
// ext2spice netlist
// ----------------------------------------------------------------------------
struct NetlistElement {
  std::string first;
  std::string second;
  double value = 0;       // aF or ohm
  double bound = 0;       // printing bound of the value, same unit
  int line = 0;
};

struct MagicNetlist {
  std::string path;
  std::vector<NetlistElement> capacitors;
  std::vector<NetlistElement> resistors;
};

// Comment, C and R lines only; anything else throws Error naming the line
MagicNetlist parse_magic_netlist(const std::string &text, const std::string &path);
MagicNetlist read_magic_netlist(const std::string &path);

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------
// Each sums the files as ext2spice does, every node's ground and every pair
// of nodes, and resistors by net, and throws Error naming the files when a
// sum or a resistor count differs from the netlist beyond its printing bound
void check_netlist(const Extraction &pass1, const MagicNetlist &netlist);
void check_netlist(const ExtFile &flat, const MagicNetlist &netlist);
void check_netlist(const Extraction &pass2, const ResExtFile &res, const MagicNetlist &netlist);

}  // namespace sneakpulse
