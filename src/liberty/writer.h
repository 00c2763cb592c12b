// ----------------------------------------------------------------------------
// writer.h  Liberty file of one cell and corner
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "common/error.h"
#include "common/table.h"
#include "liberty/cell_definition.h"
#include "liberty/kit_header.h"

namespace sneakpulse {

// ----------------------------------------------------------------------------
// Characterisation results (build/results/<kind>/<corner>/<cell>/*.tcl)
// ----------------------------------------------------------------------------
struct ClockToQRecord {
  std::string source;
  std::string corner;
  std::string netlist;
  std::string cell;
  std::string related;
  std::string pin;
  std::vector<double> index_1;                               // input slew (ns)
  std::vector<double> index_2;                               // output load (pF)
  std::vector<std::pair<std::string, Table2D>> tables;      // in written order
  std::vector<std::string> misses;
  std::map<std::string, std::string> worst;                 // table -> its worst miss
};

struct PinCapacitanceFigures {
  double rise = 0;
  double fall = 0;
  double capacitance = 0;
};

struct PinCapacitanceRecord {
  std::string source;
  std::string corner;
  std::string netlist;
  std::string cell;
  double slew = 0;
  std::map<std::string, PinCapacitanceFigures> pins;
};

// Direct bisection at a point off the grid (ns)
struct UnseenPoint {
  double related = 0;
  double constrained = 0;
  double simulated = 0;
};

struct ConstraintRecord {
  std::string source;
  std::string kind;                       // setup_rise, setup_fall, hold_rise, hold_fall
  std::string arc_kind;                   // setup or hold
  std::string corner;
  std::string netlist;
  std::string cell;
  std::string timing_type;                // setup_rising, hold_rising
  std::string related;
  std::string pin;
  std::string edge;                       // rise or fall, of the constrained pin
  Table2D table;                          // related by constrained transition (ns)
  bool missed = false;
  std::string refinement_miss;            // worst error between grid points, when missed
  std::vector<UnseenPoint> unseen;
};

// Direct searches of both pulses at a slew off the grid (ns); slew 0 is the
// ideal clock
struct PulseUnseenWidths {
  double slew = 0;
  double high = 0;
  double low = 0;
};

struct PulseWidthRecord {
  std::string source;
  std::string corner;
  std::string netlist;
  std::string cell;
  std::string timing_type;                // min_pulse_width
  std::string related;
  std::string pin;
  std::vector<double> index_1;            // related transition (ns)
  std::vector<double> high;               // ns
  std::vector<double> low;                // ns
  std::map<std::string, std::string> refinement_misses;   // high or low -> worst error
  std::vector<PulseUnseenWidths> unseen;
};

struct CellResults {
  std::vector<ClockToQRecord> clock_to_q;
  std::vector<PinCapacitanceRecord> pin_capacitance;
  std::vector<ConstraintRecord> constraints;
  std::vector<PulseWidthRecord> pulse_widths;
};

// ----------------------------------------------------------------------------
// Unseen-point gate of the constraint tables
// ----------------------------------------------------------------------------
// The specification's 3 ps; a table whose error passes it is left out
constexpr double kUnseenBoundNs = 0.003;

struct UnseenWorst {
  double error = 0;           // lookup less simulated (ns), largest in size
  UnseenPoint point;
};

// First point of largest |lookup - simulated|; throws Error on an empty list
UnseenWorst unseen_worst(const Table2D &table, const std::vector<UnseenPoint> &points);

// A pulse-width table's unseen point of largest error over its bound, 5% of
// the simulated width or 2 ps (ns), the first where two are equal
struct PulseUnseenWorst {
  double error = 0;           // lookup less simulated
  double bound = 0;
  double ratio = 0;           // |error| over bound
  double slew = 0;            // 0 for the ideal clock
};

PulseUnseenWorst pulse_unseen_worst(const PulseWidthRecord &result, bool high);

// A result text is a Tcl dict; source names it in messages. A dict that
// carries a `file` key is named by that key instead.
struct ResultText {
  std::string source;
  std::string text;
};

// ----------------------------------------------------------------------------
// Writing
// ----------------------------------------------------------------------------
struct LibertyCell {
  KitHeader header;
  std::string conditions;     // tt_025C_1v80
  CellDefinition cell;
  CellResults results;
  double area = 0;            // um2, from the kit LEF
};

// left_out_keys[i] names the table of left_out[i]: cell/pin/timing_type for
// a clock-to-Q arc, cell/pin/timing_type/rise_constraint for a constraint or
// a pulse width
struct LibertyText {
  std::string library_name;
  std::string text;
  std::vector<std::string> left_out;   // one line per arc or table left out, with its miss
  std::vector<std::string> left_out_keys;
};

// Thrown when a delay arc or every arc of a cell is left out, so no file is
// written. row is the line that lists the cell on signoff/pending, such as
// "sneakpulse:liberty:sky130_fd_sc_hd__dfxtp_4/tt/present  left out ...".
class CellLeftOut : public Error {
 public:
  CellLeftOut(const std::string &cell, const std::string &message, std::vector<std::string> keys,
              std::vector<std::string> lines, std::string row)
      : Error(message), cell_(cell), keys_(std::move(keys)), lines_(std::move(lines)), row_(std::move(row)) {}
  const std::string &cell() const { return cell_; }
  const std::vector<std::string> &keys() const { return keys_; }
  const std::vector<std::string> &lines() const { return lines_; }
  const std::string &row() const { return row_; }

 private:
  std::string cell_;
  std::vector<std::string> keys_;
  std::vector<std::string> lines_;
  std::string row_;
};

// Parsing and reading; each throws Error naming the file and the key. A
// result that is well formed but impossible also gives the commands that
// remake it.
CellResults parse_results(const std::vector<ResultText> &results);
ResultText read_result_text(const std::string &path);
double read_lef_area(const std::string &lef_path, const std::string &macro);

std::string liberty_library_name(const std::string &cell, const std::string &conditions);

// Text of the library; throws CellLeftOut or Error
LibertyText render_liberty(const LibertyCell &input);

// Renders and writes path through a temporary file. An error leaves an older
// file at path as it was, while a cell left out removes it.
LibertyText write_liberty(const LibertyCell &input, const std::string &path);

}  // namespace sneakpulse
