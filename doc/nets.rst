RC nets of the routed block
===========================

1 Design
--------

The RC nets come from a small routed block, ``nets/block.v``, which
instantiates ten kit flops by name so that synthesis keeps them as written.
Five victim nets each drive one pin of one flop, and each runs beside one
aggressor net that drives the D pin of another flop. Every victim and every
aggressor is an input port with exactly one sink. The pairs are listed once,
in ``nets/pairs.txt``, which the flow scripts and the net check both read.

The pairs are shown below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 26 18 24

   * - Pair
     - Victim
     - Victim sink (cell)
     - Aggressor
     - Aggressor sink (cell)
   * - CLK
     - ``clk_victim``
     - ``u_clk_victim/CLK`` (dfxtp_4)
     - ``clk_aggressor``
     - ``u_clk_aggressor/D`` (dfrtp_2)
   * - GATE
     - ``gate_victim``
     - ``u_gate_victim/GATE`` (dlxtp_1)
     - ``gate_aggressor``
     - ``u_gate_aggressor/D`` (sdfxtp_1)
   * - D
     - ``d_victim``
     - ``u_d_victim/D`` (dfxtp_4)
     - ``d_aggressor``
     - ``u_d_aggressor/D`` (edfxtp_1)
   * - Clock gate CLK
     - ``icg_clk_victim``
     - ``u_icg_clk_victim/CLK`` (sdlclkp_2)
     - ``icg_clk_aggressor``
     - ``u_icg_clk_aggressor/D`` (dfxtp_1)
   * - Second D
     - ``d1_victim``
     - ``u_d1_victim/D`` (dfxtp_1)
     - ``d1_aggressor``
     - ``u_d1_aggressor/D`` (dfrtp_2)

Every other input pin is driven from a port, and every Q and GCLK output goes
to a port, so no cell is removed as dead logic and no tie cell is needed. The
other ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Pins
   * - ``clk``
     - CLK of the seven flops whose CLK is not a victim
   * - ``data_in``
     - D of ``u_clk_victim`` and ``u_gate_victim``
   * - ``reset_n``
     - RESET_B of both dfrtp_2
   * - ``scan_d``
     - SCD of the sdfxtp_1
   * - ``scan_en``
     - SCE of the sdfxtp_1 and the sdlclkp_2
   * - ``data_en``
     - DE of the edfxtp_1
   * - ``icg_en``
     - GATE of the sdlclkp_2
   * - ``q_*``, ``gclk_icg_victim``
     - Q or GCLK of the flop named after the port

2 Floorplan
-----------

The die is 280 µm wide and 47.6 µm high. The core fills x = 230 to 275 µm and
y = 5.44 to 40.8 µm (13 rows of the unithd site), so every flop lies at least
230 µm from the left edge. The ten flops and 22 tap cells take 259 µm², 16% of
the core, and the rest is filled with fill cells.

The victim and aggressor pins are placed by ``nets/io.tcl`` on met3 at the
left edge. Each pair takes two neighbouring met3 tracks (0.68 µm pitch), ten
tracks from the next pair, and lies inside one row of the global router's
6.9 µm cells. The pin heights are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pair
     - Victim y (µm)
     - Aggressor y (µm)
   * - CLK
     - 3.06
     - 3.74
   * - GATE
     - 10.54
     - 11.22
   * - D
     - 18.02
     - 18.70
   * - Clock gate CLK
     - 25.50
     - 26.18
   * - Second D
     - 32.98
     - 33.66

The other inputs are placed on the right edge and the outputs on the bottom
edge between x = 230 and 280 µm, so that no other wire enters the lanes of the
pairs.

From the left edge to 5 µm short of the core, ``io.tcl`` blocks met1, met2,
met4 and met5, and blocks met3 except for a channel of exactly the two pin
tracks of each pair. Each victim therefore runs on its own track with its
aggressor on the next one, 0.38 µm apart (0.30 µm wires), from the pin to
x = 225 µm. Without any obstruction the global router put three of the ten
nets on met1 away from their partners. With met3 open the detailed router's
track assignment moved the GATE pair three tracks apart for most of its
length. The flow deletes every
routing obstruction before it writes the final DEF, so the DEF holds the wires
and cells only.

3 Flow settings
---------------

OpenROAD-flow-scripts (``FLOW_HOME=/opt/orfs/flow``, OpenROAD 26Q2, Yosys
0.69) runs the block on the sky130hd platform from ``nets/config.mk``. By
default the flow buffers ports and long wires, repairs timing and builds a
clock tree, any of which would cut a chosen net. The settings that prevent
this, and the others that differ from the platform's defaults, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Variable
     - Value
     - Purpose
   * - ``DIE_AREA``
     - 0 0 280 47.6
     - Long die with the pins at the far left
   * - ``CORE_AREA``
     - 230 5.44 275 40.8
     - Rows only at the far right
   * - ``SDC_FILE``
     - ``constraint.sdc``
     - A virtual clock only. CTS finds no clock net and builds no tree on the
       CLK and GATE victims, and no flop has a timing check, so no timing
       repair has anything to fix.
   * - ``IO_CONSTRAINTS``
     - ``io.tcl``
     - Pins and the met3 lanes of section 2
   * - ``POST_FLOORPLAN_TCL``
     - ``keep.tcl``
     - Marks the ten chosen nets ``dont_touch``, which repair_design,
       repair_timing and buffer_ports never buffer or split
   * - ``FASTROUTE_TCL``
     - ``fastroute.tcl``
     - The platform's settings with met3 at full capacity. With the
       platform's 20% reduction the two-track lanes were short of met3 and
       global routing failed.
   * - ``DONT_BUFFER_PORTS``
     - 1
     - No buffer on any port net
   * - ``GPL_TIMING_DRIVEN``
     - 0
     - Global placement removes no buffer and resizes nothing
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1
     - No timing repair after CTS
   * - ``SKIP_INCREMENTAL_REPAIR``
     - 1
     - No repair_design or repair_timing after global routing
   * - ``SKIP_ANTENNA_REPAIR``, ``SKIP_ANTENNA_REPAIR_POST_DRT``
     - 1
     - No antenna diode joins a chosen net as a second sink
   * - ``OR_SEED``
     - 7
     - Fixed seed of the detailed router
   * - ``NUM_CORES``
     - 4
     - Fixed thread count, because detailed routing depends on it

The flow has no variable that skips the repair_design of its placement stage
or the setup repair at the end of floorplanning. In the run of section 5 the
former kept 32 instances (ten flops and 22 tap cells) before and after, and
the latter found no setup violation.

The flops are not marked ``dont_touch``, because global_connect skips such an
instance and its power pins would stay open. The net check of section 5 shows
that every sink keeps its cell.

4 Generated files
-----------------

``make nets`` removes ``build/nets/``, runs the flow into it and writes the
three files below, each with two comment lines at the top that name the
generator and the source commit. It then runs the net check of section 5,
whose output is kept in ``build/nets/check.txt``. CI does not run it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - File
     - Flow result
     - Use
   * - ``nets/block.def``
     - ``6_final.def``
     - Routed block for Magic's ``def read``
   * - ``nets/block_routed.v``
     - ``6_final.v``
     - Routed netlist for OpenSTA with the SPEF
   * - ``nets/block_openrcx.spef``
     - ``6_final.spef``
     - OpenRCX extraction of the flow, for the extractor report

``.gitignore`` hides ``.def`` and ``.spef`` files, so the DEF and the SPEF are
added with ``git add -f``. Magic 8.3.629 (``lef read`` of the kit's tech LEF and
cell LEF, then ``def read``), OpenROAD's ``read_def`` and OpenSTA's
``read_verilog`` and ``read_spef`` were run on the committed files and read
them with their comment lines.

The whole ``make nets`` took 51 to 73 s of wall time on four threads in five
runs with the final settings, on a machine shared with other jobs. Four runs
were compared, from the sources of 85399f5, 9abdfcd and 7bccf5c and of one
state between the first two, and wrote the same DEF apart from its comment
lines.

5 Net check
-----------

``python3 nets/check_nets.py nets/pairs.txt nets/block.def --spef
nets/block_openrcx.spef`` checks every pair, and exits with 1 unless each of
the following holds.

* The victim and the aggressor each connect their own port and the sink of
  the pair list, and nothing else, so no buffer has been inserted.
* Both nets are routed.
* The victim runs beside the aggressor for at least 150 µm, and beside every
  other net for less. Beside means on the same layer, in the same direction,
  at a centre distance of at most one track step of that layer (from the
  DEF's ``TRACKS``).
* In the SPEF, the victim's coupling to the aggressor is at least 10% of the
  victim's total capacitance, and its coupling to every other net is less.

An unreadable or garbled DEF, SPEF or pair list stops the check with exit 2.
The tests are ``tests/scripts/nets_check.sh``, on the cases in
``tests/cases/nets_check/`` and on the committed files.

The results below come from ``make nets`` on the sources of commit 7bccf5c.
Its files were committed in 2f51f8a, and their routing is the same as that of
the first committed DEF (dd69e61). Every pair passed.

.. list-table::
   :header-rows: 1
   :widths: 18 10 20 10 10 10 10 12

   * - Victim
     - Routed (µm)
     - Aggressor
     - Routed (µm)
     - Beside (µm)
     - Total C (fF)
     - Coupling (fF)
     - Share of total
   * - ``clk_victim``
     - 252.200
     - ``clk_aggressor``
     - 258.000
     - 225.170
     - 43.699
     - 29.705
     - 67.98%
   * - ``gate_victim``
     - 249.480
     - ``gate_aggressor``
     - 258.495
     - 241.040
     - 45.078
     - 31.965
     - 70.91%
   * - ``d_victim``
     - 241.860
     - ``d_aggressor``
     - 254.140
     - 227.470
     - 42.942
     - 30.003
     - 69.87%
   * - ``icg_clk_victim``
     - 257.700
     - ``icg_clk_aggressor``
     - 245.860
     - 234.370
     - 45.763
     - 30.912
     - 67.55%
   * - ``d1_victim``
     - 245.445
     - ``d1_aggressor``
     - 265.900
     - 225.170
     - 43.017
     - 29.699
     - 69.04%

The longest run of a victim beside any other net is 2.760 µm
(``icg_clk_victim`` beside ``data_in``), and the largest coupling of a victim
to any other net is 0.393 fF (the same two nets).

The capacitance figures are OpenRCX's, run by the flow with the platform's
rules file (``rcx_patterns.rules``) and its default settings. That SPEF holds
no pin capacitance (``PIN_CAP NONE``), so the share is taken over the wire
capacitance alone. They are a first sign of the coupling only. The figures
that the project uses come from Magic's extraction of the same DEF.

6 Limits
--------

Antenna repair is off, so every one of the ten chosen nets breaks the side
area ratio of 400 on a metal layer after detailed routing, as the flow's
antenna report (``drt_antennas.log``) shows. The detailed router reported no
other violation. The block serves extraction only.

Detailed routing depends on the thread count, which is why the DEF is
committed and ``NUM_CORES`` is fixed. A change of OpenROAD version can also
move wires, and the check of section 5 must then pass again before a new DEF
is committed.

7 Extraction
------------

7.1 Design
~~~~~~~~~~

Magic 8.3 (revision 629 on this machine) extracts the chosen nets of a
routed DEF with the kit's technology LEF and the cell LEF of
``sky130_fd_sc_hd``, so the cells are read as abstracts. The command is
``bash extract/nets.sh DEF NETS OUT``, where NETS is a file with one net name
a line. ``make extract-nets`` runs it on ``nets/block.def`` with the victim
and aggressor nets of ``nets/pairs.txt`` and writes ``build/rcnets/block``.

The wrapper runs Magic three times in batch mode with the kit's
``sky130A.magicrc``, twice with ``extract/nets.tcl`` and once with
``extract/cells.tcl``, in a scratch folder of its own under
``build/extract/``. Pass 1 reads the DEF with ``-labels``, so that
every net carries its DEF name, runs ``extract all`` and writes Magic's
netlist of that extraction with ``ext2spice``. It then flattens
the block into one cell and extracts that as well, into ``flat/DESIGN.ext``,
because Magic's hierarchical ``merge`` corrections lose part of some nets'
own area (``doc/rc_nets.rst``, section 5), and writes its netlist too. The
reader holds each extraction to the netlist of its run
(``doc/rc_nets.rst``, section 13). On the block the flat extraction
took 51 ms of pass 1 (``make extract-nets`` at commit 8be0621). Pass 2 reads the
DEF without labels, extracts it again, runs ``extresist`` on the chosen nets
only and writes the SPICE text with ``ext2spice``. Pass 2 leaves the labels
out because the label of a net that also has a DEF pin becomes a second
rnode of the pin's name in the middle of the wire, and the ``resist`` lines
of the ``.res.ext`` file name their rnodes by name only.

The Magic settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Effect
   * - ``extract no resistance``
     - No lumped resistance. With ``extract do resistance`` the extraction
       of the two-wire fixture reported 8 errors, and the networks that
       ``extresist`` wrote were the same.
   * - ``extract all``
     - Node, area, perimeter and coupling capacitance. Every coupling
       capacitor that is not zero is written, so no threshold applies.
   * - ``extresist blackbox on``
     - Every signal pin of an abstract cell is a drive point, so every net
       that reaches a cell pin is extracted, with each pin as an rnode named
       after it. Without it only nets with a DEF pin are extracted, and in
       the fixture the path from the driver's via to the sink pin became one
       resistor.
   * - ``extresist simplify off``
     - No series nodes are merged.
   * - ``extresist tolerance 1``
     - No effect with the two settings above and ``extresist all``. In a
       probe with a third sink on a branch of the fixture's victim, the
       resistors were the same at 0.001, 1 and 10\ :sup:`6`, with
       simplification on and off.
   * - ``extresist include NAME``
     - Once for every ``.ext`` name of every chosen net, so that only the
       chosen nets are extracted.
   * - ``ext2spice cthresh 0``, ``rthresh 0``, ``extresist on``
     - SPICE text of the whole block with the resistor networks.
   * - ``ext2spice cthresh 0``, ``rthresh 0``, ``extresist off``
     - Pass 1's netlists of the block and of the block flattened.

The third run extracts each cell that a ``use`` line of pass 1 names on its
own: it reads the same two LEF files, loads the cell as the top cell and runs
``extract all`` with the settings above, into ``cells/CELL.ext``. Every cell
is taken, fillers and taps included, rather than only the cells with a pin
on a chosen net, because the run is cheap and ``cells/`` then holds a
standalone file for every cell file of ``pass1/``, which
``extract/cells_match.sh`` compares with it. The wrapper prints the run's
wall time beside that of the two passes. One run of ``make extract-nets`` at
commit ca3cdf0 took 0.59 s for the 12 cells of the block (88 ms for the LEF
read and 24 ms for the extractions), against 2.43 s for the two passes.

``extresist`` writes nothing for a top cell that has no port, so a DEF must
have at least one pin. Magic writes the lines of its ``.ext`` and
``.res.ext`` files in hash order, and the order of the two names of a
``cap`` line moves as well, so two runs differ in order but not in content.

7.2 Checks on every run
~~~~~~~~~~~~~~~~~~~~~~~

The wrapper fails with a non-zero exit and a message that names the DEF in
each of the cases below. A failed run writes no output folder and keeps its
scratch folder with the Magic logs.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Detected by
   * - Missing kit, LEF, DEF or net list
     - File checks before Magic starts
   * - DEF cut short or not a DEF
     - No ``DESIGN`` or no ``END DESIGN`` line
   * - Garbled DEF
     - A log line with ``error``, ``cannot``, ``couldn't``, ``Creating new
       cell``, ``segmentation``, ``abort`` or a DEF warning (a DEF that lost
       its semicolons reads with warnings only)
   * - Chosen net not in the DEF
     - Not a node or merged name of pass 1 (``not a net of DESIGN``)
   * - DEF without pins
     - No ``port`` line in pass 1
   * - Chosen net without a network
     - No resistor of the net in the ``.res.ext`` file, for example a routed
       net that reaches no cell pin (``no resistor network from extresist
       for: NET``)
   * - Cell that the kit LEF lacks, or no ``.ext`` written for it
     - ``extract/cells.tcl`` stops with the cell named
   * - Cell on its own that differs from pass 1's, or is missing
     - ``extract/cells_match.sh``, with the cell named
   * - An extraction or Magic's netlist of it missing or empty
     - File checks after the runs

7.3 Output files
~~~~~~~~~~~~~~~~

The following table lists the files of the output folder.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``pass1/DESIGN.ext``, ``pass1/CELL.ext``
     - Pass 1 extraction of the block and of each abstract cell it uses
   * - ``pass1/DESIGN.spice``
     - Magic's netlist of pass 1 (``ext2spice``, no resistance)
   * - ``flat/DESIGN.ext``, ``flat/DESIGN.spice``
     - Pass 1 extraction of the block flattened into one cell, and its
       netlist
   * - ``pass2/DESIGN.ext``, ``pass2/CELL.ext``
     - Pass 2 extraction, the same figures with unlabelled nets under
       generated names
   * - ``pass2/DESIGN.res.ext``
     - Resistor networks of the chosen nets
   * - ``pass2/DESIGN.spice``
     - Magic's SPICE text of the block, with the resistor networks
   * - ``members.txt``
     - Each chosen net followed by every pass-1 name merged into it
   * - ``summary.txt``
     - Each chosen net with its rnode and resistor counts and the sum of its
       resistors in ohms
   * - ``cells/CELL.ext``
     - Each abstract cell that the block uses, extracted on its own
   * - ``timing1.txt``, ``timing2.txt``, ``timing_cells.txt``
     - Milliseconds of each step of the two passes and of the cells' run,
       with the number of cells
   * - ``magic1.log``, ``magic2.log``, ``magic_cells.log``
     - Magic's logs

7.4 Figures of the files
~~~~~~~~~~~~~~~~~~~~~~~~

Both ``.ext`` files and the ``.res.ext`` file begin with ``scale 1000 1
500000``. Capacitance is in aF. Coordinates, lengths and areas are in
Magic's internal unit of 5 nm (the DEF pin of the fixture's victim, centred
at x = 0.73 um, spans 132 to 160). The ``.ext`` lines that the nets need are
the following.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Figures
   * - ``node "N" R C x y type A1 P1 ...``
     - C is the capacitance to ground of the block's own shapes of net N
       (wires, vias, DEF pins), in aF. It holds no coupling and nothing of
       the cells. R is Magic's lumped estimate in ohms and is not used. Then
       one area and perimeter pair for each class of the ``resistclasses``
       line (li1 is the 18th, metal1 the 19th).
   * - ``cap "A" "B" C``
     - Coupling between two nodes in aF. Besides the wire-to-wire lines
       there are lines named after cell pins (``drv_victim/Y``), which
       correct the coupling where a wire meets a cell and may be negative,
       and lines to nodes that are no DEF net: unconnected or power pins of
       cells and unnamed nodes (``li_305_4641#``).
   * - ``merge "A" "B" C dA1 dP1 ...``
     - A and B are one node. C, in aF, and the area and perimeter figures,
       where present, correct the merged node's capacitance to ground, for
       shapes of the block that overlap a cell's pin. C is often negative.
   * - ``node "PIN" R C ...`` of ``CELL.ext``
     - Capacitance to ground of one pin's shapes of the abstract cell, in
       aF, which belongs to every instance pin ``INSTANCE/PIN``.

A net's capacitance to ground is therefore its ``node`` line, plus the
``CELL.ext`` node of each of its instance pins, plus the C of each ``merge``
line inside the net. Its coupling to another net is the sum of the ``cap``
lines between a name of the one and a name of the other, and coupling to a
name of no DEF net is capacitance to ground.

The ``.res.ext`` file has two kinds of line.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Figures
   * - ``rnode "N" 0 C x y 0``
     - A node of a network at (x, y), in internal units. N is an instance
       pin (``snk_victim/A``), an instance pin with ``.n<index>`` for the
       nodes that ``extresist`` adds, or a DEF pin name. Every shape of a
       pin is an rnode of the pin's name, so one name can be several rnodes
       (the three li1 shapes of an inverter's Y pin). C is described below.
   * - ``resist "A" "B" R``
     - A resistor in ohms between two rnodes named by name only. A resistor
       from a pin's name to itself joins two shapes of that pin.

A network is named after the first cell pin that ``extresist`` reached, and
``members.txt`` gives the net of each base name (the name without
``.n<index>``). The rnodes of one name are one node for a reader, since
they are shapes of one cell pin.

The C of the rnodes is no capacitance to ground. Over each network it adds
up to the sum of the ``cap`` lines of the ``.ext`` file that name the
network's first cell pin, spread over its rnodes. For the fixture's victim
this is 36.41 aF, the five ``cap`` lines of ``snk_victim/A``, against a
capacitance to ground of 4911.29 aF and a coupling of 11333.66 aF. Without
``blackbox`` the rnodes add up to the ``cap`` lines of the net's DEF pin
name, which there is the whole wire coupling moved to ground, and the
capacitance to ground is missing in both cases. A reader therefore takes no
capacitance from the ``.res.ext`` file. It takes each net's capacitance to
ground and its coupling from pass 1, and nothing has to be removed from the
networks.

The SPICE text gives each net's node the pass-1 capacitance to ground, plus
the C of the rnodes of the net's own names, and a capacitor for each
coupling between nets. The ``.n`` rnodes keep their own C to ``VSUBS``.
ext2spice writes every rnode of a cell pin under the net's name, so the
driver pin and the sink pin of a net are one SPICE node, and the wire
resistance lies in a loop from that node back to itself. The routed block
shows the same.

7.5 Two-wire fixture
~~~~~~~~~~~~~~~~~~~~

``tests/cases/nets/two_wire.py`` writes ``two_wire.def``, and
``floating.def``, which adds a routed net that reaches no cell pin. Four
``sky130_fd_sc_hd__inv_2`` cells sit at the two ends of a 100 um run, the
victim's in row 0 and the aggressor's in row 1, flipped. Each net leaves the
Y pin of its driver through an ``L1M1_PR`` via on the pin's li1 shape and
ends on the A pin of its sink the same way, with a DEF pin on the driver's
via. The victim is one straight metal1 wire at y = 1.2 um. The aggressor
drops between the rows and runs beside the victim over 100.14 um at the
minimum spacing of 0.14 um, with both wires 0.14 um wide.

``tests/scripts/extract_nets.sh`` extracts the fixture in every ``make
check`` and works out each figure by hand from the extraction rules of
``sky130A.tech`` as Magic's ``ExtTech.c`` and ``ExtCouple.c`` apply them.
Two facing metal1 edges of length L at spacing s couple with 44 aF L / (s +
0.25 um), each edge adding half. The fringe of an edge (40.57 aF/um) that
faces a shape of the same plane at distance d within the 8 um side halo
keeps only the fraction (2/pi) atan(0.5156 d / um) to ground, where 0.5156
is 0.02 times the area capacitance of 25.78 aF/um\ :sup:`2`. Metal1 has
0.125 ohm a square and an mcon cut 9.3 ohm. The test compares each figure
within 5%, and copies of the pass files with a planted fault (coupling
doubled, coupling moved to ground, capacitance to ground 5.1% high and low,
resistance doubled) must fail the comparison while 4.9% high passes.

The following table gives the figures of ``bash
tests/scripts/extract_nets.sh`` at commit 31c35e6. Magic's capacitance to
ground is the ``node`` line of pass 1, the coupling the ``cap`` line
between the two nets, and the resistance that between the li1 sides of the
two vias of a net, through both mcon cuts, from the ``.res.ext`` file.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Hand
     - Magic
     - Magic / hand
   * - Victim, capacitance to ground
     - 4847.51 aF
     - 4846.16 aF
     - 0.9997
   * - Aggressor, capacitance to ground
     - 5309.92 aF
     - 5308.57 aF
     - 0.9997
   * - Coupling
     - 11332.67 aF
     - 11332.70 aF
     - 1.0000
   * - Victim, resistance
     - 109.68 ohm
     - 109.68 ohm
     - 1.0000
   * - Aggressor, resistance
     - 114.39 ohm
     - 114.36 ohm
     - 0.9997

The aggressor's resistance counts each of its four corners as 0.56 square,
where Magic counts 0.5. Over the whole nets, with the cell pins and merge
corrections, pass 1 gives the victim 4911.29 aF to ground and the aggressor
5280.30 aF, and 11333.66 aF of coupling between them.

7.6 Benchmark
~~~~~~~~~~~~~

``bash bench/extract.sh`` times ``extract/nets.sh`` on the two-wire fixture
and on the routed block with the nets of ``nets/pairs.txt`` and
``nets/branched.txt``, from the milliseconds that each pass writes and the
wall time of the wrapper, and times the reader, its four checks and the SPEF
writer (``sneakpulse flow/nets.tcl``, the shell's start-up and the kit LEF's
read included). Each chosen net is also extracted on its own to time
``extresist`` against the net's size. The benchmark has printed the cells'
run as well since commit ca3cdf0, which the table below predates. The following table gives the medians
of ``RUNS=5 bash bench/extract.sh`` at commit a30859a, in ms, on this 8-core
machine with no other work running. It is a benchmark, not a timed test.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Two-wire fixture
     - Routed block
   * - Chosen nets, rnodes
     - 2, 28
     - 12, 211
   * - ``nets.sh`` wall time
     - 1456
     - 3713
   * - Pass 1 read of the LEF and DEF
     - 156
     - 160
   * - Pass 1 extraction
     - 4
     - 1108
   * - Pass 2 read of the LEF and DEF
     - 134
     - 163
   * - Pass 2 extraction
     - 3
     - 1079
   * - Pass 2 ``extresist``
     - 3
     - 13
   * - Pass 2 ``ext2spice``
     - 1
     - 15
   * - Magic start-up and technology load, two runs
     - 1156
     - 1116
   * - Extraction wall time a net
     - 728
     - 309
   * - Extraction wall time a thousand rnodes
     - 52000
     - 17597
   * - Reader, checks and SPEF
     - 62
     - 2724
   * - Reader a net
     - 31
     - 227
   * - Reader a thousand rnodes
     - 2214
     - 12910

On its own, ``extresist`` took 2 to 7 ms a net, from 11 to 16 rnodes, and
6 ms for ``clk`` with 66 rnodes, so the extraction is a cost of the whole
DEF and of Magic's start-up rather than of a net. The reader's time on the
block grows with the number of cap lines that touch a chosen net rather than
with its rnodes, since each line is placed against the aggressor's segments.
