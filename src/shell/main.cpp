// ----------------------------------------------------------------------------
// main.cpp  sneakpulse Tcl shell
// ----------------------------------------------------------------------------
#include <tcl.h>

#include <cstdio>
#include <cstring>

#include "shell/commands.h"

namespace {

const char *kUsage = "usage: sneakpulse [SCRIPT [ARGS ...]] | --help";

const char *kHelp = R"(sneakpulse  characterisation of sky130_fd_sc_hd flip-flops in ngspice

usage: sneakpulse SCRIPT [ARGS ...]   run a Tcl script, ARGS in argv
       sneakpulse                     interactive Tcl prompt
       sneakpulse --help | help       this text

The kit is read from $PDK_ROOT/sky130A (default /opt/pdk). Every flow runs from
the project root, and make lib runs the first three in the order given.

Flows
  flow/jobs.tcl            make file of the characterisation jobs
      -corner tt|ss|ff -kind extracted|plain -cells "CELL ..." -out FILE
      [-jobs "JOB ..." (every job of each cell's arcs)] [-cell_dir DIR (cells)]
  flow/run_job.tcl         one characterisation job of one cell
      -corner tt|ss|ff -kind extracted|plain -cell CELL
      -job clock_to_q|pin_capacitance|setup_rise|setup_fall|hold_rise|hold_fall|
           min_pulse_width -out FILE
      [-netlist FILE (build/netlist/KIND/CELL.spice)] [-run_root DIR (build/run)]
      [-cell_dir DIR (cells)] [-step_check_only 0|1 (0): grid corners at half
      the step, without the table]
      -job unseen_setup_rise|unseen_setup_fall|unseen_hold_rise|unseen_hold_fall
      -liberty FILE [-points {{RELATED CONSTRAINED} ...} (the five unseen
      points of the table's grid)]: the written table at points off its grid,
      searched afresh
      -job unseen_min_pulse_width_rise|unseen_min_pulse_width_fall
      -liberty FILE [-points {SLEW ...} (the unseen slews of the table's grid,
      0 for the ideal clock)]: the written high or low pulse width, searched
      afresh
  flow/write_liberty.tcl   Liberty files of one corner from the results
      -cells "CELL ..." -out DIR [-corner tt] [-kind extracted]
      [-results DIR (build/results)] [-cell_dir DIR (cells)]
  flow/unseen_jobs.tcl     make file of the unseen-point jobs, one a table
      -corner tt -kind extracted|plain -cells "CELL ..." -liberty DIR
      -results DIR -out FILE [-jobs "JOB ..."] [-cell_dir DIR (cells)]
      [-netlist_dir DIR (build/netlist/KIND)] [-run_root DIR (build/run)]
  flow/check_unseen.tcl    report of the unseen-point jobs, worst error a table
      -cells "CELL ..." -liberty DIR -results DIR [-corner tt]
      [-kind extracted] [-jobs "JOB ..."] [-cell_dir DIR (cells)]
  flow/kit_histograms.tcl  error against the kit per arc class, run by tclsh
      tclsh flow/kit_histograms.tcl REFERENCE_CSV
  flow/plain_medians.tcl   plain cells left out by median error, run by tclsh
      tclsh flow/plain_medians.tcl -csv REFERENCE_CSV -lib_dir DIR -cells "CELL ..."
      -limits FILE -run TEXT [-corner tt]
  flow/extraction_report.tcl  plain and extracted netlists at the same points
      -cells "CELL ..." -commit TEXT -command TEXT -out FILE
      [-results DIR (build/results)] [-kit_lib FILE (the corner's)] [-corner tt]
  flow/article_comparison.tcl  dfxtp_1 setup beside the article's figures
      -lib FILE -commit TEXT -out FILE [-kit_lib FILE (tt)]
  flow/nets.tcl            RC nets of an extraction folder, checked, as SPEF
      -dir DIR -block NAME -def FILE -nets "NET ..." -spef FILE -report FILE
      [-lef "FILE ..." (the kit's cell LEF)] [-halo UM (8)]
      [-ground extresist|first_pass (extresist)]

Tcl commands
  read_kit_header FILE
  read_kit_timing_groups FILE CELL
  read_liberty_table FILE CELL PIN RELATED_PIN TIMING_TYPE TABLE
  ramp_full_swing -header DICT|-file FILE -slew SLEW -edge rise|fall
  lookup_table -index_1 LIST [-index_2 LIST] -values ROWS -at {X [Y]}
  run_char_job -job JOB -name NAME -run_dir DIR
      -deck FILE -kit_lib FILE -spinit FILE -models FILE -section SECTION
      -netlist FILE -cell DICT -cell_file FILE -vdd V -temp C
      [-step_check_only 0|1] [-liberty FILE] [-points {{RELATED CONSTRAINED} ...}
      or, for a pulse width, {SLEW ...}]
  unseen_points INDEX_1 INDEX_2   the five unseen points of a constraint grid,
      {RELATED CONSTRAINED} in ns, at 0.7 and 0.65 of the cells that hold
      (0.02, 0.03), (0.18, 0.62), (0.42, 0.09), (0.9, 1.1) and (1.37, 1.4)
  pulse_unseen_points INDEX_1   the unseen slews of a pulse-width table in
      ns: 0 (the ideal clock, a 1 ps ramp), half the first index point,
      0.7 of every interval, and 0.1
  user_spiceinit_files   ngspice start-up files that the jobs do not read
  read_cell_definition FILE [SHOWN]   dict of a cell file, read as data and
      checked whole; SHOWN names the file in messages
  write_liberty -kit_lib FILE -cell DICT -results {DICT ...}
      -conditions CONDITIONS -out FILE [-lef FILE] [-left_out VAR]
  read_nets -pass1 FILE -pass2 FILE -res FILE -def FILE -lef {FILE ...}
      -nets {NET ...} [-halo UM (8)] [-ground extresist|first_pass (extresist)]
  check_nets     the four checks of every net read; fails naming each rejected
  write_spef FILE [-comment {LINE ...}]   after check_nets has passed every net
  report_nets    one line a net: length, nodes, grounded C, R, coupling
)";

int app_init(Tcl_Interp *interp) {
  if (Tcl_Init(interp) == TCL_ERROR) return TCL_ERROR;
  if (sneakpulse::register_kit_commands(interp) != TCL_OK) return TCL_ERROR;
  if (sneakpulse::register_liberty_commands(interp) != TCL_OK) return TCL_ERROR;
  if (sneakpulse::register_char_commands(interp) != TCL_OK) return TCL_ERROR;
  if (sneakpulse::register_rcnet_commands(interp) != TCL_OK) return TCL_ERROR;
  Tcl_SetVar(interp, "tcl_rcFileName", "~/.sneakpulserc", TCL_GLOBAL_ONLY);
  return TCL_OK;
}

}  // namespace

int main(int argc, char **argv) {
  // Tcl_Main would take help for a script file and open a prompt on an option
  if (argc > 1) {
    const char *first = argv[1];
    if (!std::strcmp(first, "--help") || !std::strcmp(first, "-h") || !std::strcmp(first, "help")) {
      std::fputs(kHelp, stdout);
      return 0;
    }
    if (first[0] == '-') {
      std::fprintf(stderr, "sneakpulse: unknown option '%s'\n%s\n", first, kUsage);
      return 2;
    }
  }

  Tcl_Main(argc, argv, app_init);
  return 0;
}
