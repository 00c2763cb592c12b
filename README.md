# sneakpulse

sneakpulse tells an open-PDK maintainer whether a routed wire can upset a
sequential cell of sky130_fd_sc_hd: the slew that a wire gives CLK and D, what
that slew does to clock-to-Q, setup and hold, and a coupled glitch on CLK, GATE
or D. It characterises the cells in ngspice 45 (through libngspice) on netlists
extracted by Magic 8.3 from the kit's layouts, and writes Liberty files that
OpenSTA and Yosys read.

## 1 Commands

On a fresh clone two commands are needed, and nothing has to be made by hand
first. Both install what is missing (Debian packages, by
`tools/install-deps.sh`).

| Command | Result |
|---|---|
| `make lib` | extracts the cells, characterises them at tt and writes `liberty/tt/<cell>.lib` |
| `make check` | builds the program and passes the unit and script tests |

The make variables in the following table select what is run.

| Variable | Default | Use |
|---|---|---|
| `CELLS` | `dfxtp_4 dfxtp_1` | cells characterised by `make lib`, each named once |
| `CELL_DIR` | `cells` | folder of the cell definitions; `make lib` installs into `liberty/` only from `cells/`, and the files of any other folder stay in `build/liberty/extracted/<corner>/` |
| `JOBS` | `nproc` (every core) | ngspice jobs run at once, each a process with one thread, and tests run at once by `make check` |
| `PDK_ROOT` | `/opt/pdk` | folder that holds the `sky130A` kit |
| `CHECK_EXCLUDE` | empty | ctest `-E` pattern of tests that `make check` skips |

One cell is characterised with `make lib CELLS=dfxtp_1`, and the files of the
other cells are left as they are. Each job prints a line when it starts and
ends, and a table job prints its points done and left every 25 points.

Each cell has seven jobs: clock-to-Q, pin capacitance, the rising and
falling setup and hold tables and min_pulse_width. A setup or hold table takes
about 3,400 to 4,300 transients, 13 to 18 minutes on one core, the
min_pulse_width table about 1,100 to 1,300 transients and 5 to 7 minutes, and
the clock-to-Q table about 3 minutes, so `make lib` of both cells on 8 cores
takes about 20 minutes (`make lib JOBS=8` on commit 09d1076,
`doc/results.rst`, section 7.2).

ngspice would read a `.spiceinit` from the working folder or the user's home
folder at start-up. Every job reads an empty one of its own run folder
instead, and the job list names each user file that was passed over. The script test `fresh_clone` runs both
commands on a clone of the last commit, so uncommitted changes are not part of
it.

A failed run leaves every earlier netlist, result table and Liberty file as it
was, because each is written under a temporary name and moved into place only
when complete. A cell whose model misses its bound is left out of the library,
and its file is removed. The first error line names the fault, for example
`PDK_ROOT=/nonexistent: no sky130A kit at /nonexistent/sky130A` or the cell
file and the line that holds its fault (`cells/dfxtp_4.tcl:16: arcs line
'{kind setup related CLK pin D timing_type setup_rising' is not complete on its
line: unmatched open brace in list`).

Faults that need no simulation stop `make lib` before the first job. The job
list reads every cell file as data and checks it whole (`doc/method.rst`,
section 1.1), and refuses a cell named twice in `CELLS`. Before that, when
make reads the Makefile, `liberty/<corner>` is checked for writing, so a path
that cannot be written (such as a file in place of the folder) stops
`make lib` before any netlist or job with a message that names the folder.
With another `CELL_DIR` nothing is installed and the folder is not checked,
and the first line of the job list says so.

`sneakpulse --help` lists the flows and the Tcl commands with their options.
`make sample` rebuilds the CI sample (every job of dfxtp_4) under
`build/liberty/extracted/tt/`, and `make unseen` holds every setup, hold and
pulse-width table of the committed files in `liberty/tt/` (or of
`LIBERTY_DIR`) to fresh ngspice searches at points off each table's own grid,
one job a table. A setup or hold table is held at five points to 3 ps, and a
pulse-width table at the ideal clock and between its index points to 5% or
2 ps, the specification's bounds (`doc/method.rst`, section 4.2). `make check` runs `make lib`
on a fresh clone with cell definitions that hold the clock-to-Q arc only
(`tests/cases/fresh_clone/`), because the whole library of both cells takes
about 2.3 core-hours (the job times of `make lib` on commit 09d1076). Those files stay in `build/`, and the test checks that
the clone's `liberty/` is left exactly as committed.

### 1.1 Plain library and reports

The plain library is characterised on the kit's own SPICE instead of the
extracted layout, and exists to measure what extraction changes. CI does not
build or judge it. The commands in the following table make it and the two
reports, which are generated files.

| Command | Result |
|---|---|
| `make plain` | characterises every job of the cells on `build/netlist/plain/` into `build/liberty/plain/tt/` and judges that library with `signoff run signoff/plain.toml` |
| `make extraction-report` | `doc/extraction_change.rst`, clock-to-Q and setup of both netlists at the same points, with the kit's value beside them |
| `make article-comparison` | `doc/article_comparison.rst`, dfxtp_1's setup at 0.01 ns slews from the sequential-timing article, the kit and `liberty/tt/dfxtp_1.lib` |

`make plain` runs signoff twice. The first run makes only the reference check,
and `flow/plain_medians.tcl` reads its `reference.tt.csv`, prints each cell's
median error of delays and slews against the kit's tt tables, and leaves out
every cell above the specification's 25%. Such a cell's file is removed and
listed in `build/liberty/plain/tt/left_out.txt` with its median and the run,
and it stands on `signoff/pending`. The second run judges the cells that stay
and must end in SIGNOFF PASS or OPEN. With every cell left out it stops for
want of a library, which `make plain` reports as the expected end, and any
other verdict fails it. The logs and the measured csv are kept in
`build/plain/`.

A missing point or table group stops either report. `doc/results.rst`,
section 6, gives the figures of the last runs.

### 1.2 RC nets of the routed block

The RC nets come from a small block of the project's own, `nets/block.v`,
placed and routed once by OpenROAD-flow-scripts into the committed
`nets/block.def`. CI never routes it again, and extracts its chosen nets
afresh from the committed DEF. The commands are listed below, and
`doc/nets.rst`, `doc/rc_nets.rst` and `doc/openrcx.rst` give the design and the figures.

| Command | Result |
|---|---|
| `make nets` | places and routes `nets/block.v` (about a minute on 4 cores) and installs `nets/block.def`, `nets/block_routed.v` and `nets/block_openrcx.spef`, which are generated files |
| `make extract-nets` | Magic's passes over the nets of `nets/pairs.txt` and `nets/branched.txt` (capacitance, the block flattened, resistance, and each cell on its own), into `build/rcnets/block` |
| `make rcnets` | reads those nets, holding each extraction to Magic's netlist of the same run, runs their four checks and the pin-part check, writes the timing view (the cells' pin part left out), holds it to the committed `tests/cases/nets/block.spef` and has OpenSTA read it with the routed netlist; `build/rcnets/block.spef` and `report.txt` are replaced only when every step passes |
| `make rcnets-reference` | the same steps but the comparison, and then writes the committed `tests/cases/nets/block.spef` again |
| `make openrcx` | extracts the routed block with OpenRCX under the flow's rules and the kit's Calibre rules into `build/openrcx`, and writes their report beside Magic's SPEF into `doc/openrcx.rst`; CI does not run it and no OpenSTA run reads those SPEF files |

## 2 Tools

The build needs CMake, a C++17 compiler, tcl-dev, Eigen, GoogleTest and zlib
from Debian, and the following tools already on the machine.

| Tool | Use |
|---|---|
| ngspice 45 with libngspice (`ngspice/sharedspice.h`) | every transistor-level run |
| Magic 8.3 | cell and net extraction |
| OpenSTA (`sta`) | reads every Liberty file written (`sta/read_all.tcl`), reruns the clock slew trade-off of dfxtp_1 (`sta/tradeoff.tcl`, see `doc/tradeoff.rst`) and reads the SPEF of the nets (`sta/read_spef.tcl`) |
| Yosys | maps a register design onto the written library |
| OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) | routes the block of `make nets` and extracts it with OpenRCX for `make openrcx`, neither of which CI runs |
| `signoff` | the project's sign-off |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | device models, layouts, the kit's Liberty headers |

`signoff` judges the written library: `signoff run signoff/sneakpulse.toml`.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which lists every part of
the specification that is not built or not met yet, each with its reason.

## 3 Layout

The repository is laid out by stage, as the following table shows.

| Path | Contents |
|---|---|
| `src/` | C++ sources, one folder a stage, `src/shell` for the Tcl commands |
| `flow/` | Tcl flows run by `sneakpulse` |
| `cells/` | one definition per cell, read as data |
| `decks/` | ngspice deck templates |
| `extract/` | Magic scripts |
| `nets/` | the routed block's Verilog, flow settings, chosen nets and generated DEF |
| `sta/`, `synth/` | OpenSTA and Yosys scripts |
| `liberty/` | the written library, generated files |
| `signoff/` | sign-off configuration, locked limits and `pending` |
| `tests/` | GoogleTest sources, script tests, `cases/` and `fixtures/` |
| `doc/` | method, results and the design review |
