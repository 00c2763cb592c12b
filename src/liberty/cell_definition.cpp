// ----------------------------------------------------------------------------
// cell_definition.cpp  cell files read as data and checked whole
// ----------------------------------------------------------------------------
#include "liberty/cell_definition.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

namespace sneakpulse {

const std::vector<std::string> kCellKeys = {"name",    "kit_cell", "ports", "supplies",  "inputs",
                                            "outputs", "clock",    "storage", "functions", "arcs"};

namespace {

const std::set<std::string> kSupplyTypes = {"power", "ground", "nwell", "pwell"};
const std::set<std::string> kStorageGroups = {"ff", "latch"};
const std::set<std::string> kArcKinds = {"clock_to_q", "setup", "hold", "min_pulse_width"};
const std::set<std::string> kArcKeys = {"kind", "related", "pin", "data", "timing_type", "timing_sense"};
const std::set<std::string> kStorageAttributes = {
    "clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
    "clear_preset_var2", "enable", "data_in"};

// Keys that each kind of arc needs besides its kind
const std::vector<std::string> kClockToQArcKeys = {"related", "pin", "data", "timing_type", "timing_sense"};
const std::vector<std::string> kConstraintArcKeys = {"related", "pin", "timing_type"};

// Tcl would substitute or quote at these, which data never needs
const std::string kTclCharacters = "[]$\\\";";

bool contains(const std::vector<std::string> &words, const std::string &word) {
  return std::find(words.begin(), words.end(), word) != words.end();
}

std::string join(const std::vector<std::string> &words, const std::string &separator) {
  std::string text;
  for (size_t i = 0; i < words.size(); ++i) text += (i ? separator : "") + words[i];
  return text;
}

// ----------------------------------------------------------------------------
// Dict to definition
// ----------------------------------------------------------------------------
CellDefinition parse_cell_object(Tcl_Obj *object, const std::string &given_source, const KeyLines *lines) {
  DictView first(object, given_source, "");
  std::string source = first.has("file") ? first.text("file") : given_source;
  DictView view(object, source, "", lines);
  CellDefinition cell;
  cell.source = source;
  cell.name = view.text("name");
  cell.kit_cell = view.text("kit_cell");
  cell.ports = view.words("ports");
  cell.inputs = view.words("inputs");
  cell.outputs = view.words("outputs");
  cell.clock = view.text("clock");

  // Supplies
  std::vector<std::string> supplies = view.words("supplies");
  if (supplies.empty() || supplies.size() % 2)
    throw Error(view.where("supplies") + "needs pin and type pairs");
  int power = 0, ground = 0;
  for (size_t i = 0; i < supplies.size(); i += 2) {
    if (!kSupplyTypes.count(supplies[i + 1]))
      throw Error(view.where("supplies") + "type '" + supplies[i + 1] + "' of " + supplies[i] +
                  " is not power, ground, nwell or pwell");
    power += supplies[i + 1] == "power";
    ground += supplies[i + 1] == "ground";
    cell.supplies.emplace_back(supplies[i], supplies[i + 1]);
  }
  if (power != 1 || ground != 1)
    throw Error(view.where("supplies") + "needs exactly one power and one ground pin");

  // Ports against pins
  for (const std::string &port : cell.ports) {
    bool supply = std::any_of(cell.supplies.begin(), cell.supplies.end(),
                              [&](const auto &entry) { return entry.first == port; });
    if (!supply && !contains(cell.inputs, port) && !contains(cell.outputs, port))
      throw Error(view.where("ports") + port + " is neither a supply, an input nor an output");
  }
  for (const std::string &pin : cell.inputs)
    if (!contains(cell.ports, pin)) throw Error(view.where("inputs") + pin + " is not a port");
  for (const std::string &pin : cell.outputs)
    if (!contains(cell.ports, pin)) throw Error(view.where("outputs") + pin + " is not a port");
  for (const auto &entry : cell.supplies)
    if (!contains(cell.ports, entry.first))
      throw Error(view.where("supplies") + entry.first + " is not a port");
  if (cell.inputs.empty() || cell.outputs.empty())
    throw Error(view.where() + "needs inputs and outputs");
  if (!contains(cell.inputs, cell.clock))
    throw Error(view.where("clock") + cell.clock + " is not an input");

  // Storage group
  DictView storage = view.dict("storage");
  std::vector<std::pair<std::string, Tcl_Obj *>> entries = storage.entries();
  if (entries.empty() || !kStorageGroups.count(entries.front().first))
    throw Error(view.where("storage") + "must begin with an ff or latch group");
  cell.storage_group = entries.front().first;
  std::vector<Tcl_Obj *> variables =
      list_elements(entries.front().second, view.label("storage " + cell.storage_group));
  if (variables.size() != 2)
    throw Error(view.where("storage " + cell.storage_group) + "needs two state variables");
  cell.storage_variables = {Tcl_GetString(variables[0]), Tcl_GetString(variables[1])};
  for (size_t i = 1; i < entries.size(); ++i) {
    if (!kStorageAttributes.count(entries[i].first))
      throw Error(view.where("storage " + entries[i].first) + "is not a storage attribute");
    cell.storage_attributes.emplace_back(entries[i].first, Tcl_GetString(entries[i].second));
  }

  // Output functions
  for (const auto &[pin, function] : view.dict("functions").entries()) {
    if (!contains(cell.outputs, pin))
      throw Error(view.where("functions " + pin) + "is not an output");
    cell.functions[pin] = Tcl_GetString(function);
  }
  for (const std::string &pin : cell.outputs)
    if (!cell.functions.count(pin)) throw Error(view.where("functions " + pin) + "is missing");

  // Arcs, each named by its number and its text
  std::vector<Tcl_Obj *> arcs = list_elements(view.get("arcs"), view.label("arcs"));
  if (arcs.empty()) throw Error(view.where("arcs") + "holds no arc");
  for (size_t i = 0; i < arcs.size(); ++i) {
    const std::string path = "arcs " + std::to_string(i);
    const std::string text = "{" + std::string(Tcl_GetString(arcs[i])) + "}";
    std::vector<Tcl_Obj *> words = list_elements(arcs[i], view.label(path));
    if (words.size() % 2)
      throw Error(view.where(path) + text + " has " + std::to_string(words.size()) +
                  " words, not key and value pairs");
    DictView arc_view(arcs[i], source, path, lines);
    for (size_t word = 0; word < words.size(); word += 2)
      if (!kArcKeys.count(Tcl_GetString(words[word])))
        throw Error(view.where(path) + "unknown key '" + Tcl_GetString(words[word]) + "' in " + text);
    if (!arc_view.has("kind")) throw Error(arc_view.label("kind") + " is missing from " + text);

    CellArc arc;
    arc.kind = arc_view.text("kind");
    if (!kArcKinds.count(arc.kind))
      throw Error(arc_view.where("kind") + "'" + arc.kind +
                  "' is not one of clock_to_q, setup, hold, min_pulse_width");
    for (const std::string &key : arc.kind == "clock_to_q" ? kClockToQArcKeys : kConstraintArcKeys)
      if (!arc_view.has(key)) throw Error(arc_view.label(key) + " is missing from " + text);
    arc.related = arc_view.text("related");
    arc.pin = arc_view.text("pin");
    if (arc_view.has("data")) arc.data = arc_view.text("data");
    arc.timing_type = arc_view.text("timing_type");
    for (const char *key : {"related", "pin", "data"})
      if (arc_view.has(key) && !contains(cell.ports, arc_view.text(key)))
        throw Error(arc_view.where(key) + arc_view.text(key) + " is not a port, in " + text);
    if (!contains(cell.inputs, arc.related))
      throw Error(arc_view.where("related") + arc.related + " is not an input");

    // Constraint groups carry no timing_sense
    if (arc.kind == "clock_to_q") {
      arc.timing_sense = arc_view.text("timing_sense");
      if (!contains(cell.outputs, arc.pin))
        throw Error(arc_view.where("pin") + arc.pin + " is not an output");
    } else {
      if (arc_view.has("timing_sense"))
        throw Error(arc_view.where("timing_sense") + "a " + arc.kind + " arc has none");
      if (!contains(cell.inputs, arc.pin))
        throw Error(arc_view.where("pin") + arc.pin + " is not an input");
      const std::string prefix = arc.kind == "min_pulse_width" ? "min_pulse_width" : arc.kind + "_";
      if (arc.timing_type.rfind(prefix, 0) != 0)
        throw Error(arc_view.where("timing_type") + "'" + arc.timing_type + "' is not a timing type of a " +
                    arc.kind + " arc");
    }
    cell.arcs.push_back(arc);
  }
  return cell;
}

// ----------------------------------------------------------------------------
// File to dict
// ----------------------------------------------------------------------------
struct CellEntry {
  std::string key;
  int line = 0;
  std::string value;                              // one-line keys
  std::vector<std::pair<int, std::string>> items; // lines of a block, with their line
  bool block = false;
};

std::string trimmed(const std::string &text) {
  const char *space = " \t\r";
  size_t begin = text.find_first_not_of(space);
  if (begin == std::string::npos) return "";
  return text.substr(begin, text.find_last_not_of(space) - begin + 1);
}

class CellFileReader {
 public:
  explicit CellFileReader(std::string shown) : shown_(std::move(shown)) {}

  std::vector<CellEntry> read(const std::string &text) {
    enum class State { before, inside, block, after } state = State::before;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    int opened = 0;
    while (std::getline(stream, raw)) {
      ++number;
      const std::string line = trimmed(raw);
      const bool comment = !line.empty() && line[0] == '#';
      switch (state) {
        case State::before:
          if (line.empty() || comment) break;
          if (line != "set cell {")
            throw at(number, "'" + line + "' is not a comment or 'set cell {', which begins the definition");
          state = State::inside;
          opened = number;
          break;

        case State::inside:
          if (line.empty()) break;
          if (line == "}") {
            state = State::after;
            break;
          }
          if (comment) throw at(number, "comment inside the definition; comments go above 'set cell {'");
          key_line(line, number);
          if (entries_.back().block) state = State::block;
          break;

        case State::block:
          if (line.empty()) break;
          if (line == "}") {
            state = State::inside;
            break;
          }
          if (comment) throw at(number, "comment inside the definition; comments go above 'set cell {'");
          entries_.back().items.emplace_back(number, one_element(line, number, entries_.back().key + " line"));
          break;

        case State::after:
          if (line.empty() || comment) break;
          throw at(number, "'" + line + "' follows the end of the definition");
      }
    }

    if (state == State::before) throw Error(shown_ + ": holds no 'set cell {' line");
    if (state == State::block)
      throw at(number, "block " + entries_.back().key + " of line " + std::to_string(entries_.back().line) +
                           " is not closed");
    if (state == State::inside)
      throw at(number, "'set cell {' of line " + std::to_string(opened) + " is not closed");

    std::vector<std::string> missing;
    for (const std::string &key : kCellKeys)
      if (!std::any_of(entries_.begin(), entries_.end(), [&](const CellEntry &entry) { return entry.key == key; }))
        missing.push_back(key);
    if (missing.size() == 1) throw Error(shown_ + ": key " + missing.front() + " is missing");
    if (!missing.empty()) throw Error(shown_ + ": keys " + join(missing, ", ") + " are missing");
    return entries_;
  }

 private:
  Error at(int line, const std::string &message) const {
    return Error(shown_ + ":" + std::to_string(line) + ": " + message);
  }

  // "key value" or "key {" that opens a block of arcs
  void key_line(const std::string &line, int number) {
    size_t space = line.find_first_of(" \t");
    CellEntry entry;
    entry.key = line.substr(0, space);
    entry.line = number;
    std::string rest = space == std::string::npos ? "" : trimmed(line.substr(space));
    if (!contains(kCellKeys, entry.key))
      throw at(number, "unknown key '" + entry.key + "'; the keys are " + join(kCellKeys, ", "));
    for (const CellEntry &earlier : entries_)
      if (earlier.key == entry.key)
        throw at(number, "key " + entry.key + " again, first given on line " + std::to_string(earlier.line));
    if (rest.empty()) throw at(number, "key " + entry.key + " has no value");
    if (rest == "{") {
      if (entry.key != "arcs") throw at(number, "key " + entry.key + " opens a block; only arcs takes one");
      entry.block = true;
    } else {
      entry.value = one_element(rest, number, "value of key " + entry.key);
    }
    entries_.push_back(entry);
  }

  // One word or one braced list, complete on its line
  std::string one_element(const std::string &text, int number, const std::string &what) const {
    for (char character : text)
      if (kTclCharacters.find(character) != std::string::npos)
        throw at(number, what + " '" + text + "' holds '" + std::string(1, character) +
                             "'; a cell file is data, with no Tcl substitution or quoting");
    ObjectHold object(Tcl_NewStringObj(text.c_str(), -1));
    int count = 0;
    Tcl_Obj **elements = nullptr;
    if (Tcl_ListObjGetElements(interp(), object.get(), &count, &elements) != TCL_OK)
      throw at(number, what + " '" + text + "' is not complete on its line: " + Tcl_GetStringResult(interp()));
    if (count != 1)
      throw at(number, what + " '" + text + "' holds " + std::to_string(count) +
                           " words; a value is one word or one braced list");
    return Tcl_GetString(elements[0]);
  }

  // Holds the list parser's messages; nothing is evaluated in it
  static Tcl_Interp *interp() {
    static Tcl_Interp *messages = Tcl_CreateInterp();
    return messages;
  }

  std::string shown_;
  std::vector<CellEntry> entries_;
};

}  // namespace

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------
CellDefinition parse_cell_definition(const std::string &dict_text, const std::string &source) {
  tcl_ready();
  ObjectHold object(Tcl_NewStringObj(dict_text.c_str(), -1));
  return parse_cell_object(object.get(), source, nullptr);
}

CellFile read_cell_file(const std::string &path, const std::string &shown) {
  tcl_ready();
  std::ifstream stream(path);
  if (!stream) throw Error(shown + ": cannot be read");
  std::ostringstream text;
  text << stream.rdbuf();

  CellFile file;
  std::vector<CellEntry> entries = CellFileReader(shown).read(text.str());
  ObjectHold dict(Tcl_NewListObj(0, nullptr));
  for (const CellEntry &entry : entries) {
    file.lines[entry.key] = entry.line;
    Tcl_Obj *value = Tcl_NewStringObj(entry.value.c_str(), -1);
    if (entry.block) {
      value = Tcl_NewListObj(0, nullptr);
      for (size_t i = 0; i < entry.items.size(); ++i) {
        file.lines[entry.key + " " + std::to_string(i)] = entry.items[i].first;
        Tcl_ListObjAppendElement(nullptr, value, Tcl_NewStringObj(entry.items[i].second.c_str(), -1));
      }
    }
    Tcl_ListObjAppendElement(nullptr, dict.get(), Tcl_NewStringObj(entry.key.c_str(), -1));
    Tcl_ListObjAppendElement(nullptr, dict.get(), value);
  }
  file.dict = Tcl_GetString(dict.get());
  file.definition = parse_cell_object(dict.get(), shown, &file.lines);
  return file;
}

CellDefinition read_cell_definition(const std::string &path) { return read_cell_file(path, path).definition; }

}  // namespace sneakpulse
