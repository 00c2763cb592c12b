// ----------------------------------------------------------------------------
// cell_definition.h  cell files read as data and checked whole
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/tcl_dict.h"

namespace sneakpulse {

// ----------------------------------------------------------------------------
// Cell definition (cells/<cell>.tcl)
// ----------------------------------------------------------------------------
struct CellArc {
  std::string kind;           // clock_to_q, setup, hold, min_pulse_width
  std::string related;
  std::string pin;
  std::string data;
  std::string timing_type;
  std::string timing_sense;   // clock_to_q only
};

struct CellDefinition {
  std::string source;
  std::string name;
  std::string kit_cell;
  std::vector<std::string> ports;
  std::vector<std::pair<std::string, std::string>> supplies;  // pin, power/ground/nwell/pwell
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::string clock;
  std::string storage_group;                                   // ff or latch
  std::pair<std::string, std::string> storage_variables;      // IQ, IQ_N
  std::vector<std::pair<std::string, std::string>> storage_attributes;
  std::map<std::string, std::string> functions;
  std::vector<CellArc> arcs;
};

// A cell file as read: the dict that the flows pass on, the line of each
// key and arc, and the definition checked whole
struct CellFile {
  std::string dict;
  KeyLines lines;
  CellDefinition definition;
};

// Keys of a cell file, each required once
extern const std::vector<std::string> kCellKeys;

// Dict text of a cell, as the flows pass it; a `file` key names the source.
// Throws Error naming the source and the key.
CellDefinition parse_cell_definition(const std::string &dict_text, const std::string &source);

// The file is read as text and never evaluated. Every error begins with
// shown and, where the fault sits on one line, that line.
CellFile read_cell_file(const std::string &path, const std::string &shown);
CellDefinition read_cell_definition(const std::string &path);

}  // namespace sneakpulse
