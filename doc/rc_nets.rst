RC nets
=======

1 Design
--------

An RC net is read from two Magic 8.3 passes over a routed DEF, made by
``extract/nets.sh``. The first pass extracts capacitance only. Its ``.ext``
file holds the grounded capacitance of each node (``node`` lines), the
coupling caps (``cap`` lines) and the overlap corrections of joined nodes
(``merge`` lines). The second pass runs ``extresist``, whose ``.res.ext`` file
holds the resistor network of each net (``rnode`` and ``resist`` lines).
``extresist`` moves every coupling cap of the node it splits to the
substrate (Magic issue "extresist converts coupling capacitance to
substrate capacitance and can double-count preserved coupling caps"), so its
capacitors are never used as coupling.

The reader ``src/rcnet`` takes the nodes and resistors from the second pass,
the driver and sinks from the DEF and the kit's LEF, and places every
coupling cap of the first pass between the resistor nodes of the two nets.
Each net then passes the four checks of section 6 before it is written as
SPEF. The cells are LEF abstracts, so a net as extracted holds the cells'
pin shapes as well as its routing. The reader keeps that full net and
derives the timing and glitch views of section 11 from it, which leave the
cells' pin part out. The SPEF holds the timing view.

The files of one extraction folder are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - File
     - Read for
   * - ``pass1/BLOCK.ext`` and the cells' ``.ext`` beside it
     - name classes, ``node``, ``cap`` and ``merge`` lines, port shapes
   * - ``pass2/BLOCK.ext`` and the cells' ``.ext`` beside it
     - name classes of the rnodes, the ``cap`` lines that ``extresist`` moved
   * - ``pass2/BLOCK.res.ext``
     - nodes, locations, resistors, the rnodes' own capacitance
   * - ``pass1/BLOCK.spice``, ``flat/BLOCK.spice``, ``pass2/BLOCK.spice``
     - Magic's netlist of each extraction, which the files are held to
       (section 13)
   * - ``cells/CELL.ext``
     - each cell extracted on its own, for the pin-part check of section 11
   * - DEF
     - components, pins with direction, the connections of every net
   * - LEF of the kit's cells
     - the direction of each cell pin

2 Names and units
-----------------

The cells' ``.ext`` files are read beside their parent and flattened under
their instance names, so that the pin ``Y`` of instance ``drv1`` is
``drv1/Y`` with its own node line, cap lines and port shapes. ``merge`` and
``equiv`` lines join names into classes. A class is a net of the DEF when it
holds the net's name, one of its ports or one of its cell pins. A class that
holds none, or only a supply or special net, is no net. Coupling to it, such
as to a cell's power pin or to an unnamed node of a cell's obstruction
(``li_305_4641#``), is counted as grounded capacitance. An rnode is placed on
the net of its own name, or of that name with ``extresist``'s ``.nK`` suffix
taken off.

The units follow Magic's ``scale`` line and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Unit in the reader
     - From the file
   * - capacitance (``node``, ``cap``, ``merge``, ``rnode``)
     - aF
     - value × cscale
   * - resistance (``resist``)
     - ohm
     - value × rscale, in milliohms
   * - length
     - µm
     - coordinate × lscale × 1e-8 µm

The length unit holds for every variant of sky130A's ``ngspice`` extraction
style but ``(si)``, which sets ``lambda 1E6`` so that ``ext2spice`` writes
sizes in microns under the kit's ``.option scale 1E6``. For ``ngspice(si)``
the unit is lscale centimicrons, as ext(5) gives it. Any other style is
refused.

3 Resistor network
------------------

All rnodes of one name are one node. An output pin of a kit cell has several
li1 shapes, and ``extresist`` writes an rnode for each with the pin's name
(``drv1/Y`` three times) and resistors from that name to itself. Such a
resistor is dropped and its value is kept as the net's self resistance, which
the resistance check adds back. A node that is a cell pin of the net is a pin
node, one named as a port of the net is a port node, and the rest are
internal nodes.

The driver is the net's one cell output pin, or, when it has none, its one
input port. Every other connection is a sink, so an input port on a net that
a cell drives is listed as a sink with direction ``I``. A net with no driver
or with two is rejected by the connectivity check with the drivers named.

4 Coupling placement
--------------------

Each resistor is a segment between the locations of its two nodes. A node of
several locations takes, for each resistor, the one nearest the resistor's
other end. A node carries half the length of every resistor on it.

Every ``cap`` line of the first pass between two nets is placed once, by the
rule below, and written into both nets when both are chosen.

1. The victim's share of each node is the length that the node carries
   within Magic's side halo (``sidehalo 8``, 8 µm in sky130A's extraction
   style) of the aggressor's segments, divided by the net's total such
   length. When the aggressor has no resistor network, its port shapes and
   node points stand in for its segments.
2. When the line is a cell's own line (from the cell's ``.ext`` file) and
   names a pin of the victim (``drv1/Y``), the whole cap goes on that pin
   node instead. The top file names a joined net by any one of its names,
   often a cell pin, so its lines are placed by rule 1 even when they name
   a pin (design review V6).
3. When no length of the victim lies within the halo, as for coupling through
   an overlap or a crossing, the cap goes on the victim node nearest the
   aggressor.
4. Each victim node's share is split over the aggressor's nodes in the same
   way, with the segments of the resistors on that victim node standing for
   the victim. An aggressor with no resistor network takes the cap on its
   driver pin, or its first connection.
5. When the aggressor side is no net, the victim's share is grounded on each
   node. Where the other side has no shape at all, the share follows the
   whole length that each node carries.

Between two chosen nets, the net listed first in ``-nets`` is the victim of
the rule, so that a victim of ``nets/pairs.txt`` is placed from its own side.
Of two nodes equally near in step 3 or 4, the one that carries more wire is
taken. Magic writes its lines in hash order and a cap line's two names in
either order, so the reader sorts every list before it builds a net, and
two extractions of one DEF give the same SPEF
(``RcNetBuild.OrderOfMagicsLinesChangesNothing``).

Caps that land on the same pair of nodes are summed, a cell's own lines apart
from the top file's. A sum that is still negative, which Magic's corrections
between two cells' pins can give, is spread over the positive caps to the
same aggressor, of the same kind, in proportion to them.
OpenSTA reads a negative coupling cap as none, and a negative capacitor
upsets a transient solver. The sum per aggressor is kept.

The rule is tested on a hand-made net of three 10 µm segments with an
aggressor 0.5 µm away beside the last one and a half, in
``tests/cases/nets/hand`` (``RcNetBuild.CouplingFollowsTheLengthBesideTheAggressor``).

5 Grounded capacitance
----------------------

The source of a net's grounded capacitance is chosen in one place, by the
``-ground`` option of ``read_nets``. Both sources are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Source
     - Grounded caps
   * - ``extresist``
     - The rnode caps of the second pass, less the ``cap`` lines that
       ``extresist`` moved to the substrate, spread as the rnode caps are.
       The moved lines are those that name the node it split, whose name its
       new rnodes carry with ``.nK`` added (the top node, or in black-box
       mode the first cell pin of the net).
   * - ``first_pass``
     - The flat extraction's ``node`` line of the net. A cell pin's own
       node (from its cell's file in the first pass) goes on its pin node,
       and the rest is spread in proportion to the length that each node
       carries.

Both add the caps to no net as placed by section 4. ``first_pass`` is the
default. The ``extresist`` source is the plan's first rule and is kept so
that its failure can be shown. On Magic 8.3.629 its rnode caps hold no
``node`` capacitance at all, only the cap lines it moved, so that source
leaves 5 to 7% of a net's grounded capacitance and the ground check rejects
every net (``RcNetBuild.ExtresistGroundOfMagic83IsRejected``). The change to
``first_pass`` and the review of it are in the design review, section 7.

The flat extraction is made by the first Magic run of ``extract/nets.sh``
after the hierarchical one: the block is flattened into one cell, extracted
with the same settings and written as ``flat/BLOCK.ext``. The hierarchical
``merge`` corrections of Magic 8.3.629 lose part of some nets' own area
where the routing passes near certain cells, so that the hierarchical sum
of a net's node lines and corrections lay 0.3% above to 7.8% below the flat
node (design review V1). The cap lines of the two extractions agree within
0.4% on every chosen net, so the placement keeps the hierarchical lines,
which name the cells' pins.

6 Checks
--------

The files are first held to Magic's netlist of the same run (section 13).
Each net then passes four checks in the order below, and then the pin-part check
of section 11. The first miss rejects it with the check, the net and a node
named. Magic's figures are read straight from the files, apart from the
placement. The sums are taken over the full net, with the cells' pin nodes
included, and each must agree within 1%. A figure of zero is met only by
zero.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Check
     - Passes when
     - Node named
   * - connectivity
     - the net has one driver, and every sink has a node that reaches the
       driver through resistors
     - the sink, or the driver
   * - floating
     - every node reaches the driver through resistors
     - the first node that does not
   * - coupling
     - the coupling to each aggressor agrees with the first pass's ``cap``
       lines between the two nets, for every aggressor of either side
     - the node with most coupling to the aggressor furthest apart
   * - ground, resistance
     - grounded capacitance agrees with the flat ``node`` line and the caps
       to no net, and no node holds less than zero;
       the resistors, with those dropped from a node to itself, agree with
       the net's ``resist`` lines
     - the driver, or the node furthest below zero

A node below zero passes the sum but gives the network a pole in the right
half-plane, so a transient run of it grows without bound.

7 SPEF
------

``write_spef`` writes the timing view of every chosen net (section 11) into
one IEEE 1481 file, after ``check_nets`` has passed them all, or the view
that ``-view`` names. A comment line ``// view: timing`` names the view. Its
conventions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Written as
   * - header
     - ``*DIVIDER /``, ``*DELIMITER :``, ``*BUS_DELIMITER [ ]``,
       ``*T_UNIT 1 NS``, ``*C_UNIT 1 PF``, ``*R_UNIT 1 OHM``,
       ``*L_UNIT 1 HENRY``, the kit Liberty's units; ``*DATE`` is empty so
       that a file written again is the same
   * - nodes
     - ``inst:pin`` for a pin node, the port's name for a port node,
       ``net:N`` for the rest, N counting a net's internal nodes from 1
   * - ``*CONN``
     - the driver, then the sinks; ``*P`` for a port, ``*I`` with ``*D`` and
       the cell for a cell pin
   * - ``*CAP``
     - grounded caps, then coupling caps to the aggressor's node
   * - coupling between two written nets
     - listed under both nets, because OpenSTA counts a coupling cap only in
       the net whose ``*D_NET`` lists it (OpenSTA ``SpefReader``,
       ``makeCapacitor``)

``sta/read_spef.tcl`` reads the routed netlist with the kit's tt Liberty
alone, since the project's Liberty holds the same cell names, and then the
SPEF. Any message of a read fails it, as does a chosen net that
``report_parasitic_annotation`` lists as unannotated, or a wire capacitance
of one net that lies more than 1e-5 from the reader's total, the printing
precision of the two files. ``make rcnets`` also gives it the sum of each
net's sink pin capacitance, the lower and the higher of each pin's fall and
rise capacitance read from the Liberty text by ``tools/sink_pin_cap.sh``,
and OpenSTA's pin capacitance must be that range and its total capacitance
the timing view's total plus it, within the same 1e-5.

8 Commands and flow
-------------------

The Tcl commands of ``sneakpulse`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Action
   * - ``read_nets -pass1 F -pass2 F -res F -def F -lef {F ...} -nets {N ...}``
       ``[-halo UM] [-ground first_pass|extresist] [-cells DIR]``
     - reads the files and builds the chosen nets
   * - ``check_nets``
     - runs the four checks and the pin-part check; prints one line a net
       and fails naming the first rejected; fails when no ``-cells`` folder
       was given
   * - ``write_spef FILE [-comment {LINE ...}] [-view full|timing|glitch]``
     - writes the SPEF of the checked nets, the timing view unless told
   * - ``report_nets``
     - one line a net: length, nodes, grounded and total capacitance of the
       full net, its pin part and same-instance coupling, the totals of the
       timing and glitch views, resistance and the full net's coupling per
       aggressor

``read_nets`` takes ``BLOCK.spice`` beside each of the three ``.ext`` files
it is given as Magic's netlist of that run, and fails when one is missing.

``flow/nets.tcl -dir DIR -block NAME -def FILE -nets "N ..." -spef FILE
-report FILE`` runs the four commands on a folder of ``extract/nets.sh``,
with ``DIR/cells`` as the cells' folder unless ``-cells`` names another.
It writes the report whatever the verdicts, and the SPEF only when every net
passes. Each file is written as ``FILE.partial`` and renamed into place when
it is whole. ``-generator`` names the command that ran it in the first
comment line of both files.

``make rcnets`` runs ``tools/block_nets.sh``, whose steps are listed below.
This run's files are named ``block.new.spef`` and ``report.new.txt`` in
``build/rcnets`` until the last step has passed, and are then moved onto
``block.spef`` and ``report.txt``. A failed step leaves the earlier files as
they were and this run's report, where written, under its new name.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Action
   * - 1
     - ``flow/nets.tcl``: the files held to Magic's netlists, the four checks
       and the pin-part check, the report and the SPEF
   * - 2
     - ``tools/net_split.py`` holds the report to its second reading
       (section 12)
   * - 3
     - the SPEF against the committed ``tests/cases/nets/block.spef``, comment
       lines aside
   * - 4
     - OpenSTA reads the SPEF for each chosen net (section 7)

The committed SPEF is a generated file. ``make rcnets-reference`` runs the
same steps but the third and then writes it again, with a first line naming
that command. When step 3 fails, its message names that command, and the
difference is kept in ``build/rcnets/spef.diff``.

9 Figures
---------

The two-wire fixture of ``extract/nets.sh`` gives the figures below, made at
commit 8be0621 by ``sneakpulse flow/nets.tcl -dir
tests/cases/nets/two_wire_magic -block two_wire -def
tests/cases/nets/two_wire_magic/two_wire.def -nets "victim aggressor"
-ground first_pass``. The written SPEF is committed as
``tests/cases/nets/two_wire_magic/two_wire.spef``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 16 16 14 16

   * - Net
     - Length (µm)
     - Nodes
     - Ground (fF)
     - Coupling (fF)
     - R (ohm)
     - Dropped R (ohm)
   * - victim
     - 103.23
     - 10
     - 5.1611
     - 11.3337
     - 151.56
     - 24.44
   * - aggressor
     - 108.48
     - 14
     - 5.6420
     - 11.3337
     - 157.73
     - 38.01

OpenSTA's wire capacitance of both nets lies within 1.2e-7 of the reader's
total (``script.nets_spef``).

The routed block's twelve chosen nets (the five pairs of ``nets/pairs.txt``
and the branched nets of ``nets/branched.txt``) give the figures below, made
by ``make rcnets`` at commit 8be0621. Every net passed every check. Total is
the full net's grounded capacitance plus all its coupling. The largest aggressor's share is of the total,
and the others are every other net that the net couples to. R is the sum of
the resistors kept, without those dropped from a pin to itself.

.. list-table::
   :header-rows: 1
   :widths: 17 10 8 10 10 17 12 10 8

   * - Net
     - Length (µm)
     - Nodes
     - Ground (fF)
     - Total (fF)
     - Largest aggressor
     - Coupling (fF, share)
     - Others (fF)
     - R (ohm)
   * - clk_victim
     - 252.92
     - 13
     - 13.399
     - 34.941
     - clk_aggressor
     - 21.506 (61.5%)
     - 0.037
     - 84.29
   * - clk_aggressor
     - 259.77
     - 14
     - 10.869
     - 35.249
     - clk_victim
     - 21.506 (61.0%)
     - 2.874
     - 107.15
   * - gate_victim
     - 250.11
     - 11
     - 9.138
     - 34.900
     - gate_aggressor
     - 23.135 (66.3%)
     - 2.628
     - 79.57
   * - gate_aggressor
     - 258.85
     - 15
     - 9.551
     - 36.543
     - gate_victim
     - 23.135 (63.3%)
     - 3.857
     - 68.98
   * - d_victim
     - 242.82
     - 13
     - 8.864
     - 33.264
     - d_aggressor
     - 21.678 (65.2%)
     - 2.722
     - 87.21
   * - d_aggressor
     - 254.76
     - 13
     - 10.340
     - 34.772
     - d_victim
     - 21.678 (62.3%)
     - 2.753
     - 78.27
   * - icg_clk_victim
     - 258.46
     - 11
     - 9.980
     - 35.916
     - icg_clk_aggressor
     - 22.339 (62.2%)
     - 3.597
     - 89.76
   * - icg_clk_aggressor
     - 246.82
     - 13
     - 8.884
     - 34.233
     - icg_clk_victim
     - 22.339 (65.3%)
     - 3.009
     - 85.71
   * - d1_victim
     - 246.72
     - 13
     - 9.466
     - 33.568
     - d1_aggressor
     - 21.427 (63.8%)
     - 2.675
     - 107.65
   * - d1_aggressor
     - 267.18
     - 10
     - 14.745
     - 37.429
     - d1_victim
     - 21.427 (57.2%)
     - 1.257
     - 94.86
   * - data_in
     - 48.64
     - 16
     - 2.842
     - 6.708
     - clk
     - 1.852 (27.6%)
     - 2.014
     - 78.83
   * - clk
     - 73.43
     - 66
     - 6.370
     - 10.509
     - data_in
     - 1.852 (17.6%)
     - 2.287
     - 211.16

OpenSTA read the SPEF, which holds the timing view, with
``nets/block_routed.v`` with no message, found every chosen net annotated,
and gave each net's wire capacitance within 2.2e-7 relative of the reader's
timing view (clk_victim 34.844674 fF against 34.844675 fF). Its total
capacitance of each net was the timing view plus the sinks' Liberty pin
capacitance within the same bound (clk_victim 36.545679 to 36.692679 fF,
with dfxtp_4's CLK at 1.701 to 1.848 fF). The SPEF is committed as
``tests/cases/nets/block.spef``, and
``make rcnets`` in every CI run extracts the nets afresh and holds its own
SPEF to the committed one, comments aside.

10 Cells on their own and the pin fixture
-----------------------------------------

``extract/nets.sh`` extracts every cell that a ``use`` line of pass 1 names
once more on its own, in a third Magic run (``extract/cells.tcl``) with the
same technology and cell LEF, the cell loaded as the top cell and the same
``extract all`` settings, into ``cells/CELL.ext``. ``extract/cells_match.sh``
then holds each of them to the cell's file in ``pass1/``, line for line with
the order of Magic's lines and of a ``cap`` line's names set aside. On Magic
8.3.629 the two are the same for the inverter of the fixture and for the 12
cells of the routed block, fillers and taps included (``make extract-nets``
and ``script.extract_pins`` at commit ca3cdf0). The run and its time are
described in ``doc/nets.rst`` section 7.1.

The pin fixture ``tests/cases/nets/pin_route.def``, written by
``pin_route.py``, holds two ``sky130_fd_sc_hd__inv_2`` cells in one row,
10.58 µm apart. One metal1 wire, 0.14 µm wide and 10.12 µm between via
centres, leaves the first cell's Y pin and lands on the second cell's li1 A
pin, each through an ``L1M1_PR`` via at y = 1.2 µm. A DEF input pin on the
driver's via gives the block the port that ``extresist`` needs. The other
pins are left unconnected.

``tests/scripts/extract_pins.sh`` extracts the fixture and works out its
figures by hand in ``tests/scripts/lib/pin_hand.py``. The hand calculation
reads the inverter's pin and obstruction shapes from the kit's cell LEF and
applies the nominal rules of ``sky130A.tech`` (extract style ``ngspice()``)
as Magic's ``ExtTech.c`` and ``ExtCouple.c`` do, edge piece by edge piece:
area and perimeter capacitance, the fringe blocked by the nearest shape of
the same plane within the 8 µm side halo, the fringe and area over the
nwell booked to VPB, sidewall coupling between pins and the fringe between
metal1 and li1. The cell's li1 obstructions neither conduct nor block the
fringe of li1, but they do shield metal1 from the nwell below them. M is the
merged node's capacitance to ground with both cells placed, less P and the
two pin nodes.

The figures of ``bash tests/scripts/extract_pins.sh`` at commit ca3cdf0 are
listed below. The error is Magic's figure over the hand figure, less one.
Every figure is held to 1%, the bound of the net checks of section 6.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - Hand (aF)
     - Magic (aF)
     - Error
     - Margin
   * - P, the parent's ``node`` line of ``route`` (wire and via pads)
     - 965.55
     - 965.55
     - 0.00%
     - 1.00%
   * - N of A, its ``node`` line in ``cells/`` and ``pass1/``
     - 33.09
     - 33.09
     - 0.00%
     - 1.00%
   * - N of Y, its ``node`` line in ``cells/`` and ``pass1/``
     - 178.22
     - 178.22
     - 0.00%
     - 1.00%
   * - A to VPB, VGND, VPWR
     - 7.81, 2.42, 1.49
     - 7.81, 2.42, 1.49
     - 0.00%
     - 1.00%
   * - Y to VPB, VGND, VPWR
     - 46.11, 21.92, 22.26
     - 46.11, 21.92, 22.26
     - 0.00%
     - 1.00%
   * - A to Y
     - 20.56
     - 20.56
     - 0.00%
     - 1.00%
   * - M, the ``merge`` correction of ``route``
     - -150.59
     - -150.59
     - 0.00%
     - 1.00%
   * - P + M
     - 814.96
     - 814.96
     - 0.00%
     - 1.00%

M has three parts by hand. The li1 pads of the two vias, counted in P and
again inside the pins, give -57.49 aF (their area and perimeter, -1156 and
-136 units a via on the ``merge`` line). The metal1 over the pins beyond
the pads, shielded from the substrate by the pin, gives -8.43 aF. The route
beside the cells' rails, nwells and other pins, whose fringe the rails block
or the nwell and the pins take, gives -84.67 aF.

The test runs the hand calculation with each of the mistakes below, and
each must fail.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Mistake
     - Figure
     - Error
   * - Every figure doubled
     - every figure
     - -50.00%
   * - The pin nodes left in P + M
     - P + M
     - -20.59%
   * - Via pads left out of M
     - M
     - 61.75%
   * - Metal over the pins left out of M
     - M, P + M
     - 5.93%, -1.02%
   * - Route beside the cells left out of M
     - M
     - 128.45%

On the full net, the reader's capacitance to ground of ``route`` is
1270.83 aF: P, the two pin nodes (211.30 aF), M, the parent's ``cap`` lines
from the route to the cells' supply and unconnected pins (101.44 aF) and the
cells' own ``cap`` lines from the two pins to their supplies and to the
unconnected A and Y (143.13 aF). The pin part of the amended section 7 is
therefore 354.43 aF, 27.9% of the net, and the routing that no cell holds
is 916.39 aF.

The hand rules were not checked beyond these figures. On the inverter's
own ``VPWR`` to ``VPB`` line they give 19.24 aF with the obstructions
shielding the rail from the nwell and 32.39 aF without, against Magic's
27.05 aF, so the obstruction strip under a rail is not modelled. No route
of the fixture passes over it.

11 Pin part and views
---------------------

Magic reads the cells as LEF abstracts, so each net as extracted holds the
pin shapes of the cells it joins. The cells' own extraction, and with it
their Liberty pin capacitance and the transistor-level runs, already hold
those shapes. The reader keeps the full net and derives two views from it.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - View
     - Holds
   * - full
     - the net as extracted; the four checks compare it with Magic's
       figures, and the solver's gate against ngspice will run on it
   * - timing
     - the full net less the pin part and the same-instance pin coupling;
       written as SPEF, and used for delay and slew and for the
       transistor-level runs
   * - glitch
     - the full net less the pin part, every coupling cap kept; used by the
       solver, the checker and the glitch gates

The pin part of a cell pin on the net is that pin's own ``node`` line in its
cell's ``.ext`` file, together with the cell's own ``cap`` lines from the pin
to the cell's supply pins and to its pins of no net, which are capacitance
to ground that the cell's extraction holds. Same-instance pin coupling is a
cell's own ``cap`` line between two of its pins on two signal nets (D and
CLK of one flop). The pin part goes on the pin's node of the network, and
the rest of the net's capacitance is placed as sections 4 and 5 give. The
top file's ``cap`` lines stay in both views, as do the cap lines between a
wire and a pin and between pins of two cells, which no cell's extraction
holds.

Architecture section 7 adds the ``merge`` correction to the pin part. On the
routed block that sum is negative on every chosen net (-0.14 to -2.13 fF),
because Magic writes one correction for a whole name class and it holds the
routing's overlap with every cell's shapes, not the pin's. The correction
is now held by the flat node of section 5, and the pin part is the pin's own
figures alone. This change and its fresh review are in the design review,
section 9.

A view holds no negative coupling cap. A cap to an aggressor whose sum in
the view is not positive (the top file's correction of a cell's own line that
the timing view left out) is grounded on the node that held it, so the
view's total is kept. The reader's figures are the sum of the pin part over
every pin of the net and of the same-instance coupling, printed by
``report_nets``.

The pin-part check runs after the four checks. It rejects a net when

1. a cell pin of the net has no pin part booked,
2. a pin's node, or any of its cell's own lines, differs by more than 1%
   from the cell extracted on its own (``cells/CELL.ext``),
3. the net's pin part, or its same-instance coupling, differs by more than
   1% from the sum over its pins,
4. the timing view's total is not the full net less the pin part and the
   same-instance coupling, or the glitch view's not the full net less the
   pin part, to rounding (1e-9), or
5. a node of either view holds less than zero.

The tests are ``RcNetViews.*`` (a case 1.05% past and 0.95% within on a pin
node, both ways; a cap line just past; a pin part left off the nodes;
a pin left unbooked; two nodes below zero in both orders; a missing cell
file; the same-instance coupling in the glitch view only) and the planted
fault ``view_keeps_pins`` of ``signoff/sneakpulse.toml``, whose views take
the part out of one pin node only and are rejected by item 4.

The routed block's views are listed below, made by ``make rcnets`` at commit
8be0621. Every net passed every check, and OpenSTA's total capacitance of
every net was the timing view plus its sinks' Liberty pin capacitance
(section 7). The pin part is given with its share of the full net.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 14 15 15

   * - Net
     - Full (fF)
     - Pin part (aF, share)
     - Same-instance (aF)
     - Timing (fF)
     - Glitch (fF)
   * - clk_victim
     - 34.941
     - 84.1 (0.24%)
     - 12.7
     - 34.845
     - 34.857
   * - clk_aggressor
     - 35.249
     - 249.9 (0.71%)
     - 14.0
     - 34.985
     - 34.999
   * - gate_victim
     - 34.900
     - 78.5 (0.22%)
     - 2.4
     - 34.819
     - 34.822
   * - gate_aggressor
     - 36.543
     - 36.3 (0.10%)
     - 27.3
     - 36.479
     - 36.506
   * - d_victim
     - 33.264
     - 67.0 (0.20%)
     - 14.9
     - 33.182
     - 33.197
   * - d_aggressor
     - 34.772
     - 89.0 (0.26%)
     - 52.0
     - 34.631
     - 34.683
   * - icg_clk_victim
     - 35.916
     - 161.6 (0.45%)
     - 13.1
     - 35.741
     - 35.754
   * - icg_clk_aggressor
     - 34.233
     - 114.3 (0.33%)
     - 12.1
     - 34.106
     - 34.118
   * - d1_victim
     - 33.568
     - 114.3 (0.34%)
     - 12.1
     - 33.442
     - 33.454
   * - d1_aggressor
     - 37.429
     - 249.9 (0.67%)
     - 14.0
     - 37.165
     - 37.179
   * - data_in
     - 6.708
     - 130.3 (1.94%)
     - 17.4
     - 6.560
     - 6.578
   * - clk
     - 10.509
     - 580.9 (5.53%)
     - 54.8
     - 9.873
     - 9.928

The pin part is a small share of the long victim and aggressor nets (0.10%
to 0.71%) and larger on the branched nets (``data_in`` 1.94%, ``clk`` 5.53%,
seven CLK pins). On the pin fixture of section 10 the reader's pin part was
354.43 aF against 354.44 aF by hand and its timing view 916.40 aF against
916.40 aF (P + M by hand and the top file's cap lines read from Magic's
file), in ``script.extract_pins`` at commit 8be0621.

12 Second reading of the views
------------------------------

``tools/net_split.py`` recomputes five figures of every chosen net from the
files of an extraction folder and holds the report of ``flow/nets.tcl`` to
them. It is written apart from ``src/rcnet`` and neither imports it nor runs
``sneakpulse``. It reads ``pass1/BLOCK.ext`` with the cells' files beside it,
``flat/BLOCK.ext``, ``cells/CELL.ext`` and the DEF. It does not read the
second pass or the LEF, so the resistor network, the placement of caps on
nodes and the coupling per aggressor are not checked by it.

Names are joined into classes by the ``merge`` and ``equiv`` lines, with each
cell's lines read under its instance name. A class belongs to the DEF signal
net whose name, port or cell pin it holds. A class that holds none, or a
supply or ``SPECIALNETS`` net, is ground. The figures are defined below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Column
     - Recomputed as
   * - ``total_fF``
     - the net's ``node`` lines in ``flat/BLOCK.ext`` (its own name and the
       names that ``equiv`` lines join to it), plus every ``cap`` line of
       pass 1, of the top file or of a cell's own file, between the net and
       anything that is not the net
   * - ``pin_fF``
     - for each cell pin that the DEF connects to the net, the pin's
       ``node`` line in the cell's own file, plus the cell's own ``cap``
       lines from that pin to a pin of the same instance on no signal net
   * - ``same_inst_fF``
     - the cell's own ``cap`` lines from a pin on the net to a pin of the
       same instance on another signal net
   * - ``timing_fF``
     - total less pin part less same-instance coupling
   * - ``glitch_fF``
     - total less pin part

Each figure must lie within 0.1% of the recomputed one. A recomputed figure
below 1e-6 fF counts as zero and is met only by a report figure below
1e-6 fF. A miss exits with status 1. A missing or garbled file, a line of an
unknown kind, a cell file in ``cells/`` whose lines of a pin differ from
pass 1, a cell's own line from a pin to a node that is no pin, two chosen
nets in one class, a net the report lacks and a missing column exit with
status 2, naming the file and, for a faulty line, the line. The script runs
in ``make rcnets`` on the routed block, in ``script.nets_spef`` on the
two-wire fixture and in ``script.extract_pins`` on the pin fixture.

The routed block gives the figures below, made by ``make rcnets JOBS=2`` at
commit 86300f0. Every one of the 60 figures met the report, the largest
difference being 0.0028% (the same-instance coupling of ``data_in``, at the
report's six decimals).

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 16 16

   * - Net
     - Total (fF)
     - Pin part (fF)
     - Same instance (fF)
     - Timing (fF)
     - Glitch (fF)
   * - clk_victim
     - 34.9415
     - 0.0841
     - 0.0127
     - 34.8447
     - 34.8573
   * - clk_aggressor
     - 35.2493
     - 0.2499
     - 0.0140
     - 34.9854
     - 34.9994
   * - gate_victim
     - 34.9001
     - 0.0785
     - 0.0024
     - 34.8192
     - 34.8216
   * - gate_aggressor
     - 36.5426
     - 0.0363
     - 0.0273
     - 36.4790
     - 36.5063
   * - d_victim
     - 33.2640
     - 0.0670
     - 0.0149
     - 33.1820
     - 33.1969
   * - d_aggressor
     - 34.7723
     - 0.0890
     - 0.0520
     - 34.6313
     - 34.6833
   * - icg_clk_victim
     - 35.9159
     - 0.1616
     - 0.0131
     - 35.7412
     - 35.7543
   * - icg_clk_aggressor
     - 34.2325
     - 0.1143
     - 0.0121
     - 34.1062
     - 34.1182
   * - d1_victim
     - 33.5680
     - 0.1143
     - 0.0121
     - 33.4417
     - 33.4537
   * - d1_aggressor
     - 37.4292
     - 0.2499
     - 0.0140
     - 37.1653
     - 37.1793
   * - data_in
     - 6.7081
     - 0.1303
     - 0.0174
     - 6.5604
     - 6.5778
   * - clk
     - 10.5089
     - 0.5809
     - 0.0548
     - 9.8733
     - 9.9281

13 Files held to Magic's netlist
--------------------------------

The four checks compare a net with sums of the same files that it was built
from, so they cannot see a file that lost its end. At commit f84a117 the
block's ``pass1/BLOCK.ext`` cut to its first 1304 of 2608 lines (482 ``cap``
and all 822 ``merge`` lines gone) passed every check of every net. Each file
is therefore held to a second output of the Magic run that wrote it, which
the reader does not otherwise read. That output is Magic's netlist of the
extraction, written by ``ext2spice`` in the same run right after the
extraction, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Netlist
     - Run
     - Written from
   * - ``pass1/BLOCK.spice``
     - pass 1
     - ``pass1/BLOCK.ext`` and the cells' files, ``extresist off``
   * - ``flat/BLOCK.spice``
     - pass 1
     - ``flat/BLOCK.ext``, ``extresist off``
   * - ``pass2/BLOCK.spice``
     - pass 2
     - ``pass2/BLOCK.ext``, the cells' files and ``pass2/BLOCK.res.ext``,
       ``extresist on``

The netlist was chosen over line counts or a digest for two reasons. It
carries totals, the capacitance of every node to the substrate, the coupling
of every pair of nodes and every resistor, so an edited figure fails as well
as a lost line. Its totals are also made by Magic's own code (the extflat
reader, which flattens the hierarchy, joins the merged names and sums the
lines), not by the project's reader or scripts. They are written while the
files are whole, so a file changed afterwards no longer agrees with them.
The netlist cannot see a file that Magic itself wrote short, since
``ext2spice`` reads the same file. That case is left to the check of Magic's
log in ``extract/nets.sh``.

``read_nets`` sums each extraction as ``ext2spice`` does, before any net is
built, and compares every sum below. A sum that misses fails the reading
with the files and the netlist named, the count of differing pairs and the
one furthest apart.

.. list-table::
   :header-rows: 1
   :widths: 26 42 32

   * - Sum
     - Files
     - Netlist
   * - ground of a name class
     - its ``node`` lines and ``merge`` corrections, and in pass 2 the
       ``rnode`` capacitance of its rnodes
     - the capacitors between the class and the substrate's node
   * - coupling of two classes
     - the ``cap`` lines between them
     - the capacitors between the two
   * - resistors of a net
     - count and sum of the ``resist`` lines between two rnodes
     - count and sum of the resistors

Names are joined into classes by the ``merge`` and ``equiv`` lines, and a
netlist name is taken with a trailing ``#`` or ``!`` or an ``extresist``
suffix (``.n3``) where the files know it only so. A netlist name in no line
of the files fails. ``ext2spice`` writes no capacitor that is not above zero
and no resistor from an rnode to itself, so neither is expected. The
figures must agree within the netlist's printing, given below, with 1e-6
relative added for its single-precision values. Resistor counts must be
equal.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Value printed
     - Bound
   * - capacitor with an SI suffix
     - 1e-5 of the suffix's unit (0.01 aF for ``f``), five decimals cut
       (``ext2spice.c``, ``esSIvalue``)
   * - capacitor printed as ``0``
     - 1 aF, below which ``esSIvalue`` prints 0
   * - resistor
     - half the sixth significant digit (``%g``) plus 0.5 mohm, by which
       Magic 8.3.629 printed every resistor of the block above its
       ``.res.ext`` figure

A cut that drops only lines whose figures lie within these bounds is not
seen. The block's files, cut in half at a line boundary, gave the results
below, from the flow's message in ``script.extract_nets`` at commit 3569aa4,
and from the same files read at commit f84a117, before this check.

.. list-table::
   :header-rows: 1
   :widths: 26 12 28 34

   * - File cut in half
     - Lines kept
     - At f84a117
     - With the netlist
   * - ``pass1/block.ext``
     - 1304 of 2608
     - every net passed
     - 1966 of 2348 node pairs differ
   * - ``pass1/sky130_fd_sc_hd__dfxtp_4.ext``
     - 22 of 45
     - pin-part check rejected 4 nets
     - 18 of 290 node pairs differ
   * - ``flat/block.ext``
     - 673 of 1346
     - every net passed
     - no ``substrate`` line
   * - ``pass2/block.ext``
     - 1304 of 2608
     - every net passed
     - a netlist resistor joins two classes
   * - ``pass2/block.res.ext``
     - 205 of 411
     - no resistor network of clk_victim
     - clk_aggressor has 0 of its 14 resistors

Cut by its last line alone, each of ``pass1/block.ext``, ``flat/block.ext``,
``pass2/block.ext``, ``pass2/block.res.ext`` and
``pass1/sky130_fd_sc_hd__dfxtp_4.ext`` was rejected as well, the least
clearly ``flat/block.ext`` with 1 of 290 pairs apart by 368 aF (the flow run
by hand at commit 3569aa4 on the extraction of ``script.extract_nets``).

14 Tests
--------

The tests below run as ctest entries from the project root.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Test
     - Covers
   * - ``ExtFile.*``, ``ResExtFile.*``, ``Extraction.*``
     - line kinds, scale, units, a garbled number, a line of an unknown kind
       or field count, a ``merge`` line with one name or a figure that is
       not a number, a missing file or cell file, each failing with the file
       and line
   * - ``DefConnections.*``, ``LefDirections.*``
     - connections before the routes, unfinished sections, kit pin
       directions
   * - ``RcNetBuild.*``
     - one node for rnodes of one name, dropped self resistors, the placement
       rule, coupling to no net, both grounded-cap sources, the fixture's
       figures, Magic's raw ``extresist`` output failing the coupling check,
       the same SPEF from Magic's lines in another order
   * - ``RcNetChecks.*``
     - a disconnected sink, a floating node, each sum just inside and just
       past 1% both ways, a net with one coupling cap removed, the worst of
       two aggressors named in both orders, a node below zero (the lower of
       two named in both orders) and a node at zero, which passes
   * - ``Spef.*``
     - node names, a hand-made set written and read back, an aggressor with
       no network
   * - ``RcNetNetlist.*``
     - ext2spice's values and bounds, a garbled netlist line, a capacitor
       and a ground just inside and just past the bound both ways, a
       capacitor printed as 0, a negative coupling, a node the files lack, a
       file without a ``substrate`` line, the two-wire files against their
       netlists, each of its files cut in half, a resistor left out
   * - ``script.nets_spef``
     - the flow on the fixture, the committed SPEF, OpenSTA's reading just
       inside and just past its bound, an unannotated net, a missing
       ``.ext`` file or netlist, a garbled line
   * - ``script.extract_nets``
     - the two-wire fixture against hand calculation and the wrapper's
       failures (``doc/nets.rst``, section 7); the block extracted, its whole
       files passing and each of the five files of section 13 cut in half
       failing with the file named; ``tools/block_nets.sh`` failing in its
       reading, its comparison with a changed reference and its OpenSTA
       step, each leaving the earlier SPEF and report, and passing with
       both moved into place
   * - ``make rcnets`` (CI)
     - the routed block's chosen nets extracted afresh, held to Magic's
       netlists, checked, written and held to the committed SPEF, and read
       by OpenSTA with every chosen net annotated
   * - ``script.extract_pins``
     - the pin fixture and its cell on their own against the hand figures
       of section 10, the mistakes of section 10, copies of Magic's files
       with a figure just inside and just past 1%, a cell file missing from
       ``cells/`` or differing from pass 1, a kit cell that does not exist,
       and garbled ``merge`` lines that the nets flow rejects naming the
       file and line
   * - ``RcNetViews.*``
     - pin parts booked on the hand case, the views with and without a
       same-instance coupling, a pin node and a cell's own line just past 1%
       both ways, a pin part left off the nodes or unbooked, two nodes below
       zero in a view in both orders, a missing cell file, a negative
       coupling left alone in a view
   * - ``script.coupling_fault``
     - the planted fault ``coupling_to_ground`` rejected by the coupling check
   * - ``script.net_split``
     - the second reading of section 12 on the two-wire fixture and the
       block's ``clk``, report copies with a figure just inside and just past
       its bound both ways, a pin part left in the timing view, one pin's
       part left out, and unreadable inputs
