// ----------------------------------------------------------------------------
// netlist_check.cpp  extraction files held to Magic's own netlist
// ----------------------------------------------------------------------------
#include "rcnet/netlist_check.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <sstream>
#include <utility>

#include "common/error.h"
#include "common/text_file.h"

namespace sneakpulse {

namespace {

// ----------------------------------------------------------------------------
// Printed values
// ----------------------------------------------------------------------------
struct Printed {
  double value = 0;
  double multiplier = 1;   // of the SI suffix, 1 without one
  bool suffixed = false;
};

// A number as ext2spice prints it, with or without an SI suffix
bool read_printed(const std::string &text, Printed &printed) {
  static const std::map<char, double> suffixes = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6},
                                                  {'m', 1e-3},  {'k', 1e3},   {'G', 1e9}};
  if (text.empty()) return false;
  std::string number = text;
  auto suffix = suffixes.find(text.back());
  if (suffix != suffixes.end()) {
    number.pop_back();
    printed.multiplier = suffix->second;
    printed.suffixed = true;
  }
  if (number.empty()) return false;
  errno = 0;
  char *end = nullptr;
  double value = std::strtod(number.c_str(), &end);
  if (*end != '\0' || errno == ERANGE || !std::isfinite(value)) return false;
  printed.value = value * printed.multiplier;
  return true;
}

std::string figure(double value, const char *unit) {
  char text[48];
  std::snprintf(text, sizeof text, "%.6g %s", value, unit);
  return text;
}

// ----------------------------------------------------------------------------
// Sums of the files, in the terms of the netlist
// ----------------------------------------------------------------------------
using Pair = std::pair<std::string, std::string>;

Pair pair_of(const std::string &first, const std::string &second) {
  return first < second ? Pair(first, second) : Pair(second, first);
}

// A node's capacitance to the substrate and its coupling to another node
// are two capacitors in ext2spice, and each is left out when it is not
// above zero
struct PairSum {
  double ground = 0;
  double coupling = 0;
  double expected() const { return std::max(ground, 0.0) + std::max(coupling, 0.0); }
};

struct ResistorSum {
  int count = 0;
  double ohms = 0;
  double bound = 0;
};

struct FileSums {
  std::map<Pair, PairSum> pairs;
  std::map<std::string, ResistorSum> resistors;   // class root -> the net's resistors
};

struct NetlistSums {
  std::map<Pair, double> values;
  std::map<Pair, double> bounds;
  std::map<std::string, ResistorSum> resistors;
  std::map<std::string, std::string> names;      // class root -> the netlist's name
};

std::string disagree(const std::string &file_names, const std::string &netlist_path) {
  return file_names + " and Magic's netlist " + netlist_path +
         " of the same run disagree, so a file was cut short or changed after the run: ";
}

// Netlist names to the files' name classes. ext2spice may trim a trailing
// '#' or '!', and with extresist names an rnode as the .res.ext file does.
class Classes {
 public:
  Classes(const NameUnion &names, bool rnodes) : names_(names), rnodes_(rnodes) {}

  bool find(const std::string &name, std::string &root) const {
    for (const std::string &candidate : {name, name + "#", name + "!"})
      if (names_.has(candidate)) {
        root = names_.find(candidate);
        return true;
      }
    if (!rnodes_) return false;
    std::string base = rnode_base(name, names_);
    if (!names_.has(base)) return false;
    root = names_.find(base);
    return true;
  }

  std::string root(const std::string &name, const std::string &where) const {
    std::string found;
    if (!find(name, found)) throw Error(where + " names node " + name + ", which is in no line of the files");
    return found;
  }

 private:
  const NameUnion &names_;
  bool rnodes_;
};

NetlistSums netlist_sums(const MagicNetlist &netlist, const Classes &classes, const std::string &file_names) {
  NetlistSums sums;
  try {
    for (const NetlistElement &element : netlist.capacitors) {
      std::string at = netlist.path + ":" + std::to_string(element.line);
      std::string first = classes.root(element.first, at);
      std::string second = classes.root(element.second, at);
      sums.names.emplace(first, element.first);
      sums.names.emplace(second, element.second);
      Pair key = pair_of(first, second);
      sums.values[key] += element.value;
      sums.bounds[key] += element.bound;
    }
    for (const NetlistElement &element : netlist.resistors) {
      std::string at = netlist.path + ":" + std::to_string(element.line);
      std::string first = classes.root(element.first, at);
      std::string second = classes.root(element.second, at);
      if (first != second)
        throw Error(at + " joins " + element.first + " and " + element.second +
                    " by a resistor, and they are not one net in the files");
      sums.names.emplace(first, element.first);
      ResistorSum &sum = sums.resistors[first];
      ++sum.count;
      sum.ohms += element.value;
      sum.bound += element.bound;
    }
  } catch (const Error &error) {
    throw Error(disagree(file_names, netlist.path) + error.what());
  }
  return sums;
}

void add_ground(FileSums &sums, const std::string &root, const std::string &substrate, double capacitance) {
  if (root == substrate) return;
  sums.pairs[pair_of(root, substrate)].ground += capacitance;
}

void add_coupling(FileSums &sums, const std::string &first, const std::string &second, double capacitance) {
  if (first == second) return;
  sums.pairs[pair_of(first, second)].coupling += capacitance;
}

// Magic writes a substrate line in the .ext file of every cell it extracts
std::string substrate_root(const std::string &substrate, const NameUnion &names, const std::string &path) {
  if (substrate.empty())
    throw Error(path + " has no substrate line, so it was cut short or changed after the run");
  return names.find(substrate);
}

FileSums extraction_sums(const Extraction &extraction) {
  FileSums sums;
  const NameUnion &names = extraction.names;
  std::string substrate = substrate_root(extraction.substrate, names, extraction.path);
  for (const FlatNode &node : extraction.nodes) add_ground(sums, names.find(node.name), substrate, node.capacitance_af);
  for (const FlatPair &merge : extraction.merges)
    add_ground(sums, names.find(merge.first), substrate, merge.capacitance_af);
  for (const FlatPair &cap : extraction.caps)
    add_coupling(sums, names.find(cap.first), names.find(cap.second), cap.capacitance_af);
  return sums;
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------
// The name that the netlist gives a class, else its root
std::string node_label(const std::string &root, const std::string &substrate, const NetlistSums &netlist) {
  auto named = netlist.names.find(root);
  std::string name = named == netlist.names.end() ? root : named->second;
  return root == substrate ? "ground (" + name + ")" : name;
}

void compare_capacitors(const FileSums &files, const NetlistSums &netlist, const std::string &substrate,
                        const std::string &file_names, const std::string &netlist_path) {
  std::map<Pair, double> expected;
  for (const auto &entry : files.pairs) expected[entry.first] = entry.second.expected();
  for (const auto &entry : netlist.values) expected.emplace(entry.first, 0.0);

  int differing = 0;
  double worst_excess = -1;
  std::string worst;
  for (const auto &entry : expected) {
    auto printed = netlist.values.find(entry.first);
    double value = printed == netlist.values.end() ? 0 : printed->second;
    double bound = printed == netlist.values.end()
                       ? 0
                       : netlist.bounds.at(entry.first) + kNetlistRelative * std::fabs(value);
    double excess = std::fabs(entry.second - value) - bound;
    if (printed == netlist.values.end() && entry.second <= kNetlistRelative) continue;
    if (excess <= 0) continue;
    ++differing;
    if (excess <= worst_excess) continue;
    worst_excess = excess;
    // Ground named second
    bool swap = entry.first.first == substrate;
    const std::string &one = swap ? entry.first.second : entry.first.first;
    const std::string &other = swap ? entry.first.first : entry.first.second;
    worst = node_label(one, substrate, netlist) + " to " + node_label(other, substrate, netlist) + ", " +
            figure(entry.second, "aF") + " in the files against " +
            (printed == netlist.values.end() ? std::string("no capacitor")
                                             : figure(value, "aF") + " (bound " + figure(bound, "aF") + ")") +
            " in the netlist";
  }
  if (differing == 0) return;
  throw Error(disagree(file_names, netlist_path) + std::to_string(differing) + " of " + std::to_string(expected.size()) +
              " node pairs differ, the most " + worst);
}

void compare_resistors(const FileSums &files, const NetlistSums &netlist, const std::string &file_name,
                       const std::string &netlist_path) {
  std::map<std::string, int> nets;
  for (const auto &entry : files.resistors) nets[entry.first];
  for (const auto &entry : netlist.resistors) nets[entry.first];
  for (const auto &entry : nets) {
    ResistorSum none;
    auto in_file = files.resistors.find(entry.first);
    auto printed = netlist.resistors.find(entry.first);
    const ResistorSum &file = in_file == files.resistors.end() ? none : in_file->second;
    const ResistorSum &spice = printed == netlist.resistors.end() ? none : printed->second;
    double bound = spice.bound + kNetlistRelative * std::fabs(spice.ohms);
    if (file.count == spice.count && std::fabs(file.ohms - spice.ohms) <= bound) continue;
    throw Error(disagree(file_name, netlist_path) + "net " + node_label(entry.first, "", netlist) +
                " has " + std::to_string(file.count) + " resistors of " + figure(file.ohms, "ohm") +
                " in the file against " + std::to_string(spice.count) + " of " + figure(spice.ohms, "ohm") +
                " (bound " + figure(bound, "ohm") + ") in the netlist");
  }
}

}  // namespace

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------
MagicNetlist parse_magic_netlist(const std::string &text, const std::string &path) {
  MagicNetlist netlist;
  netlist.path = path;
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    std::string at = path + ":" + std::to_string(number);
    // ngspice's inline comment
    size_t comment = line.find(" $");
    if (comment != std::string::npos) line.erase(comment);
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string word; words >> word;) fields.push_back(word);
    if (fields.empty() || fields[0][0] == '*' || fields[0][0] == '$') continue;

    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(fields[0][0])));
    if (kind != 'C' && kind != 'R')
      throw Error(at + ": '" + fields[0] + "' is neither a capacitor nor a resistor, and Magic's netlist of "
                       "an extraction of abstract cells holds no other element");
    if (fields.size() != 4)
      throw Error(at + ": " + fields[0] + " has " + std::to_string(fields.size()) + " fields, 4 expected");
    Printed printed;
    if (!read_printed(fields[3], printed))
      throw Error(at + ": value '" + fields[3] + "' of " + fields[0] + " is not a number");

    NetlistElement element;
    element.first = fields[1];
    element.second = fields[2];
    element.line = number;
    if (kind == 'C') {
      element.value = printed.value * 1e18;
      element.bound = !printed.suffixed && printed.value == 0 ? kNetlistZeroAf
                                                               : kNetlistCapacitorDecimal * printed.multiplier * 1e18;
      netlist.capacitors.push_back(element);
    } else {
      element.value = printed.value;
      double magnitude = std::fabs(printed.value);
      element.bound = kNetlistResistorOhms;
      if (magnitude > 0) element.bound += 0.5 * std::pow(10.0, std::floor(std::log10(magnitude)) - 5);
      netlist.resistors.push_back(element);
    }
  }
  return netlist;
}

MagicNetlist read_magic_netlist(const std::string &path) {
  return parse_magic_netlist(read_text(path, "Magic netlist"), path);
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------
void check_netlist(const Extraction &pass1, const MagicNetlist &netlist) {
  std::string file_names = pass1.path + " with the cell files beside it";
  FileSums files = extraction_sums(pass1);
  NetlistSums printed = netlist_sums(netlist, Classes(pass1.names, false), file_names);
  compare_capacitors(files, printed, pass1.names.find(pass1.substrate), file_names, netlist.path);
  if (!printed.resistors.empty())
    throw Error(netlist.path + ": resistors in the netlist of an extraction without resistance");
}

void check_netlist(const ExtFile &flat, const MagicNetlist &netlist) {
  NameUnion names;
  for (const ExtNodeLine &node : flat.nodes) names.add(node.name);
  for (const ExtPairLine &equiv : flat.equivs) names.join(equiv.first, equiv.second);
  for (const ExtPairLine &merge : flat.merges) names.join(merge.first, merge.second);
  for (const ExtPairLine &cap : flat.caps) {
    names.add(cap.first);
    names.add(cap.second);
  }
  if (!flat.uses.empty()) throw Error(flat.path + ": a flat extraction with use lines");

  FileSums files;
  std::string substrate = substrate_root(flat.substrate, names, flat.path);
  for (const ExtNodeLine &node : flat.nodes) add_ground(files, names.find(node.name), substrate, node.capacitance_af);
  for (const ExtPairLine &merge : flat.merges) add_ground(files, names.find(merge.first), substrate, merge.capacitance_af);
  for (const ExtPairLine &cap : flat.caps)
    add_coupling(files, names.find(cap.first), names.find(cap.second), cap.capacitance_af);
  NetlistSums printed = netlist_sums(netlist, Classes(names, false), flat.path);
  compare_capacitors(files, printed, substrate, flat.path, netlist.path);
  if (!printed.resistors.empty())
    throw Error(netlist.path + ": resistors in the netlist of an extraction without resistance");
}

// The rnodes' own capacitance goes to ground, and a resistor from an rnode
// to itself is not written by ext2spice
void check_netlist(const Extraction &pass2, const ResExtFile &res, const MagicNetlist &netlist) {
  std::string file_names = pass2.path + " with " + res.path;
  Classes classes(pass2.names, true);
  FileSums files = extraction_sums(pass2);
  std::string substrate = pass2.names.find(pass2.substrate);
  try {
    for (const ResNodeLine &rnode : res.rnodes) {
      std::string at = res.path + ":" + std::to_string(rnode.line);
      add_ground(files, classes.root(rnode.name, at), substrate, rnode.capacitance_af);
    }
    for (const ResistorLine &resistor : res.resistors) {
      if (resistor.first == resistor.second) continue;
      std::string at = res.path + ":" + std::to_string(resistor.line);
      ResistorSum &sum = files.resistors[classes.root(resistor.first, at)];
      ++sum.count;
      sum.ohms += resistor.ohms;
    }
  } catch (const Error &error) {
    throw Error(disagree(file_names, netlist.path) + error.what());
  }

  NetlistSums printed = netlist_sums(netlist, classes, file_names);
  compare_resistors(files, printed, res.path, netlist.path);
  compare_capacitors(files, printed, substrate, file_names, netlist.path);
}

}  // namespace sneakpulse
