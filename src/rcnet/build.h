// ----------------------------------------------------------------------------
// build.h  RC nets from Magic's two extraction passes
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "rcnet/def_connections.h"
#include "rcnet/ext_file.h"
#include "rcnet/rc_net.h"

namespace sneakpulse {

// Where a net's grounded capacitance comes from
//   extresist   pass 2's rnode caps less the coupling that extresist moved to
//               the substrate
//   first_pass  the flat extraction's node line, each subcell pin's own node
//               of pass 1 on its pin node and the rest spread by wire length
enum class GroundSource { extresist, first_pass };

GroundSource ground_source(const std::string &name);
std::string ground_source_name(GroundSource source);

struct NetSources {
  std::string pass1;                  // capacitance-only .ext
  std::string flat;                   // the same, of the block flattened
  std::string pass2;                  // .ext of the extresist pass
  std::string res;                    // .res.ext of the extresist pass
  std::string def;
  std::vector<std::string> lefs;
  std::vector<std::string> nets;      // chosen, in the order written
  std::string cells;                  // folder of CELL.ext, each cell extracted on its own
  std::string pass1_netlist;          // ext2spice of each extraction, by the same
  std::string flat_netlist;           // Magic run; the files are held to each
  std::string pass2_netlist;          // one given
  double halo_um = 8;                 // sky130A extract style ngspice: sidehalo 8 (um)
  GroundSource ground = GroundSource::first_pass;
};

// Magic's own figures for one net, read straight from the files, which the
// checks hold the built net against
struct NetReference {
  std::map<std::string, double> coupling_af;   // aggressor net -> pass 1 cap lines
  double ground_af = 0;                        // flat node line and caps to no net
  double node_af = 0;                          // the flat node line alone
  double hierarchical_af = 0;                  // pass 1's node lines and merge corrections
  double grounded_coupling_af = 0;             // caps to a node of no DEF net
  double resistance_ohms = 0;                  // resist lines of the .res.ext file
  int cap_lines = 0;
};

// The pin part of one cell pin on a chosen net, as the reader booked it: the
// pin's own node in the cell's file, and the cell's own cap lines from it,
// keyed by the other pin's name in the cell. Lines to a supply or to a pin
// of no net are grounded and part of the pin part; lines to a pin on another
// signal net are same-instance pin coupling.
struct PinPart {
  std::string instance;
  std::string pin;
  std::string cell;
  double node_af = 0;
  std::map<std::string, double> grounded_af;
  std::map<std::string, double> coupling_af;
  std::map<std::string, double> same_net_af;   // lines to a pin on this net, which hold no cap
  std::string source;                          // file:line of the node
  double grounded_sum_af() const;
  double coupling_sum_af() const;
};

struct NetSet {
  std::string design;
  std::vector<RcNet> nets;                      // chosen, in order
  std::map<std::string, NetReference> references;
  std::map<std::string, std::vector<PinPart>> pin_parts;   // chosen net -> its cells' pins
  std::map<std::string, RcNet> aggressors;     // networks of nets that are not chosen
  NetSources sources;

  const RcNet *find(const std::string &name) const;
};

NetSet build_nets(const NetSources &sources);

// Parts of the build, public for the tests
struct ExtractionInputs {
  Extraction pass1;
  ExtFile flat;
  Extraction pass2;
  ResExtFile res;
  DefDesign def;
  LefDirections lef;
};

NetSet build_nets(const ExtractionInputs &inputs, const NetSources &sources);

// The resistor network, driver and sinks of every DEF net that pass 2 holds,
// with each node's rnode capacitance in extracted_af and no grounded or
// coupling caps yet
std::map<std::string, RcNet> build_networks(const ExtractionInputs &inputs,
                                            const std::vector<std::string> &chosen = {});

}  // namespace sneakpulse
