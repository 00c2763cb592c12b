// ----------------------------------------------------------------------------
// ext_file.h  Magic .ext and .res.ext readers
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace sneakpulse {

// ----------------------------------------------------------------------------
// Lines of one file, with values in aF, ohms and file units
// ----------------------------------------------------------------------------
struct ExtScale {
  double resistance = 1;    // rscale: file value x rscale = milliohms
  double capacitance = 1;   // cscale: file value x cscale = aF
  double length = 1;        // lscale, see micron_per_unit
};

struct ExtNodeLine {
  std::string name;
  double capacitance_af = 0;
  long x = 0;
  long y = 0;
  std::string layer;
  bool substrate = false;
  int line = 0;
};

struct ExtPortLine {
  std::string name;
  long xl = 0, yl = 0, xh = 0, yh = 0;
  std::string layer;
  int line = 0;
};

struct ExtUseLine {
  std::string cell;
  std::string id;
  long transform[6] = {1, 0, 0, 0, 1, 0};   // x' = a x + b y + c, y' = d x + e y + f
  int line = 0;
};

// A cap line, or a merge line with its capacitance correction
struct ExtPairLine {
  std::string first;
  std::string second;
  double capacitance_af = 0;
  int line = 0;
};

struct ExtFile {
  std::string path;
  ExtScale scale;
  std::string tech;
  std::string style;
  bool abstract = false;
  std::string substrate;                     // node of the substrate line
  std::vector<ExtNodeLine> nodes;            // node and substrate lines
  std::vector<ExtPortLine> ports;
  std::vector<ExtUseLine> uses;
  std::vector<ExtPairLine> caps;
  std::vector<ExtPairLine> merges;
  std::vector<ExtPairLine> equivs;
  int devices = 0;
};

struct ResNodeLine {
  std::string name;
  double capacitance_af = 0;
  long x = 0;
  long y = 0;
  int line = 0;
};

struct ResistorLine {
  std::string first;
  std::string second;
  double ohms = 0;
  int line = 0;
};

struct ResExtFile {
  std::string path;
  ExtScale scale;
  std::vector<ResNodeLine> rnodes;
  std::vector<ResistorLine> resistors;
  std::vector<std::string> killnodes;
  int devices = 0;
};

// Each throws Error naming the file and line on a missing file, a line of an
// unknown kind, too few fields or a garbled number
ExtFile read_ext_file(const std::string &path);
ResExtFile read_res_ext_file(const std::string &path);
ExtFile parse_ext_text(const std::string &text, const std::string &path);
ResExtFile parse_res_ext_text(const std::string &text, const std::string &path);

// Microns per file unit, from the scale line and the extraction style
double micron_per_unit(const ExtScale &scale, const std::string &style, const std::string &where);

// ----------------------------------------------------------------------------
// Names joined by merge and equiv lines
// ----------------------------------------------------------------------------
class NameUnion {
 public:
  void add(const std::string &name);
  void join(const std::string &first, const std::string &second);
  bool has(const std::string &name) const { return parent_.count(name) != 0; }
  // Representative of the name's class; the name itself when it was never added
  std::string find(const std::string &name) const;
  std::vector<std::string> members(const std::string &name) const;

 private:
  mutable std::map<std::string, std::string> parent_;
};

// The name an rnode of extresist stands for: itself when the names hold it,
// else with the ".nK" or ".rK" suffix taken off
std::string rnode_base(const std::string &name, const NameUnion &names);

// ----------------------------------------------------------------------------
// A .ext tree flattened from its top cell
// ----------------------------------------------------------------------------
struct FlatNode {
  std::string name;           // full path, drv1/Y
  double capacitance_af = 0;
  double x = 0, y = 0;        // microns, top coordinates
  std::string source;         // file:line
  std::string instance;       // use path of the cell file that holds it, drv1; empty at the top
  std::string cell;           // that file's cell
};

struct FlatRect {
  std::string name;
  double xl = 0, yl = 0, xh = 0, yh = 0;   // microns, top coordinates
};

struct FlatPair {
  std::string first;
  std::string second;
  double capacitance_af = 0;
  std::string source;
  bool top = false;           // a line of the top file itself
  std::string instance;       // as FlatNode's, for a line of a cell's own file
  std::string cell;
};

struct Extraction {
  std::string path;
  std::string style;
  ExtScale scale;
  double micron_per_unit = 0;
  std::vector<FlatNode> nodes;
  std::vector<FlatRect> ports;
  std::vector<FlatPair> caps;
  std::vector<FlatPair> merges;
  std::set<std::string> top_nodes;          // node lines of the top file itself
  std::string substrate;                    // the top file's substrate node
  NameUnion names;
};

// Reads the top file and, for every use line, CELL.ext from the same folder
Extraction read_extraction(const std::string &top_path);

}  // namespace sneakpulse
