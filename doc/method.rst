Method
======

1 Design
--------

sneakpulse characterises sequential cells of sky130_fd_sc_hd in ngspice 45 and
writes Liberty that OpenSTA and Yosys read. The program is a Tcl shell over an
embedded interpreter, and every flow is a Tcl script under ``flow/``. Each
cell is simulated on its flat capacitance-only extraction from the kit layout
(``doc/extraction.rst``), which is the netlist that ``signoff`` simulates
again with ``parasitics = "c"``.

The flow runs in one direction. The following table lists the stages that are
built and the code that holds them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Input
     - Output
     - Code
   * - Extract
     - kit cell layout
     - flat netlist with capacitance
     - ``extract/``
   * - Characterise
     - netlist, kit Liberty header, cell definition
     - measured tables under ``build/results/``
     - ``decks/``, ``src/char``, ``flow/run_job.tcl``
   * - Write
     - measured tables
     - ``liberty/<corner>/<cell>.lib``
     - ``src/liberty``, ``flow/write_liberty.tcl``

1.1 Cell definitions
~~~~~~~~~~~~~~~~~~~~

Each cell is defined in ``cells/<cell>.tcl``. The file keeps the look of a
Tcl dict, but it is read as text by one reader in C++
(``src/liberty/cell_definition.cpp``) and never evaluated, so no Tcl command
can answer a stray word. The flows reach that reader through the shell
command ``read_cell_definition``, and the Liberty writer takes the dict that
it returns, so every stage reads a file the same way.

A file holds comment lines, then ``set cell {`` on a line of its own, one
``key value`` a line and a closing ``}``. A value is one word or one braced
list, complete on its line. The arcs are a block, ``arcs {`` followed by one
braced arc a line and a closing ``}``. Blank lines may go anywhere, and
comments only outside the definition. The characters ``[ ] $ \ " ;`` are
refused, because Tcl would substitute or quote at them. An unbalanced brace
is therefore reported on the line that holds it.

The following table lists the keys, each of which must be given exactly once.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Rule
   * - ``name``
     - cell name
     - the file name without ``.tcl``
   * - ``kit_cell``
     - kit cell name
     -
   * - ``ports``
     - every pin, in the order of the netlist
     - each a supply, an input or an output
   * - ``supplies``
     - pin and type pairs
     - types ``power``, ``ground``, ``nwell``, ``pwell``, with one power and
       one ground pin
   * - ``inputs``, ``outputs``
     - pins
     - each a port
   * - ``clock``
     - pin
     - an input
   * - ``storage``
     - ``ff`` or ``latch`` group with its two state variables, then its
       attributes
     - attributes of the Liberty group
   * - ``functions``
     - output and function pairs
     - one for every output
   * - ``arcs``
     - block of arcs
     - at least one

An arc is a list of key and value pairs. Its ``kind`` is ``clock_to_q``,
``setup``, ``hold`` or ``min_pulse_width``. A clock-to-Q arc needs
``related``, ``pin``, ``data``, ``timing_type`` and ``timing_sense``, and the
other kinds need ``related``, ``pin`` and ``timing_type`` and carry no
``timing_sense``. Every pin that an arc names must be a port, its related pin
must be an input, and its ``pin`` must be an output for clock-to-Q and an
input otherwise.

The job list (``flow/jobs.tcl``) reads and checks every cell file before it
writes a rule, so a faulty file stops ``make lib`` before the first job. Each
error begins with the file and, where the fault sits on one line, that line,
and a fault in an arc names the arc by its number from 0 and its text, for
example ``cells/dfxtp_4.tcl:16: key arcs 1 timing_type is missing from {kind
setup related CLK pin D}``. The unit tests ``CellDefinition.*`` hold the
committed files to the dicts that sourcing them in Tcl gave, and the cases in
``tests/cases/cell_files/`` hold one fault each.

2 Conventions
-------------

Every convention comes from the kit's Liberty of the same corner. Its header
gives the delay and slew thresholds, ``slew_derate_from_library``, the units,
the operating conditions and the voltage map, and the timing groups of the
same cell give the index vectors. No table value of the kit is read.

Every input edge is a linear ramp applied at the pin. Its full swing takes
slew × derate / (upper − lower threshold), which is slew / 0.6 for hd at tt.
Delays run between the 50% points of the related edge and the output, and a
transition is the time between the slew thresholds divided by the derate.

3 Simulation runner
-------------------

A job is one corner, one cell and one table or search. Each job is a process
of its own with one libngspice instance, one thread and its own run folder
``build/run/<kind>-<corner>-<cell>-<job>/``, which keeps the rendered deck and
every line that ngspice printed. The models and the cell are loaded once, and
every transient is made by ``alterparam``, ``reset``, ``option`` and ``tran``.
A failed transient, a measure that does not trigger or an operating point that
does not converge stops the job with an error that names the arc and the
point. No value is defaulted. ``flow/jobs.tcl`` writes the job list of a
corner as a make file, so ``make -j N`` runs it. Each job prints a line when
it starts and when it ends, and a table job prints its points done and left
after every 25 points.

ngspice reads a ``.spiceinit`` from its working folder at start-up, or else
from the home folder of the user's password entry (not from ``HOME``), and
its ``spinit`` from the folder that ``SPICE_SCRIPTS`` or ``SPICE_LIB_DIR``
names. A user's file could change the kit's settings. Each worker therefore
writes an empty ``.spiceinit`` into its run folder, unsets both variables, so
that the installed ``spinit`` is read, and starts ngspice in the run folder.
The job's log names every user file and setting that was passed over, and
``flow/jobs.tcl`` prints each once.

3.1 Time step
~~~~~~~~~~~~~

The following table gives the step control of every transient.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Default of ngspice
   * - largest step
     - 20 ps
     - from the print step
   * - ``trtol``
     - 1
     - 7
   * - ``reltol``
     - 1e-4
     - 1e-3
   * - ``chgtol``
     - 1e-17 C
     - 1e-14 C

At ngspice's default charge tolerance the truncation-error control never acts
on Q, because a few femtofarads swinging 1.8 V hold less than 1e-14 C. Every
step is then the largest step, and a Q edge of 20 ps sampled at 10 ps made
the written transitions at small loads 1 to 2 ps too slow. With the
tolerances of the table the control shortens the step on the edges, and the
largest step only bounds the quiet stretches between them.

Each clock-to-Q table is checked at half the step on 11 points. Nine are the
points where Q is fastest or slowest: the smallest load at every slew, and the
largest load at the first and last slew. The tenth is the geometric midpoint
of the first slew interval at the smallest load (0.01518 ns, 0.0005 pF on the
kit's grid), which refinement also simulates. The eleventh lies a third of
the way in log through the first interval of both axes (0.01321 ns and
0.0007375 pF for dfxtp_4, 0.0006894 pF for dfxtp_1), off the grid and off
every midpoint. A point that is not on
the final grid is simulated at the job's step as well. Each pin capacitance
job runs its transient twice. The check run halves the largest step and takes an eighth of ``trtol`` and
``chgtol``. ngspice sets a trapezoidal step from the square root of
``trtol`` times the tolerance, so on the Q edges the check run's steps are
about a third of the job's (37 against 12 time points on dfxtp_4's rising Q
at 0.01 ns and 0.0005 pF), and nowhere more than half. A figure may move by
at most 0.5% or 0.1 ps, whichever is larger (0.5% for a capacitance). A
figure that moves more stops the job with the figure named.
``flow/run_job.tcl -step_check_only 1``
runs the settling calibration and the checked points alone, which the script
test ``step_convergence`` does for both cells.

The settings were chosen in a trial at the four grid corners of dfxtp_4,
made with ngspice batch decks outside the flow (not committed) that carried the clock-to-Q
testbench and the job's own edge times. A run at a 0.25 ps largest step with
ngspice's default tolerances was the reference. The following table gives
what each setting did to dfxtp_4's rise_transition at 0.01 ns and 0.0005 pF
(25.09 ps in the reference), the hardest figure of the trial, and the analysis
time summed over the four corners against the earlier 10 ps setting. The
times come from single runs made beside other runs, so they are rough. The
review of the setting (``doc/design_review.rst``, section 5) measured 0.97,
1.35, 0.77 and 0.86 for the 20 ps, 10 ps, ``chgtol`` 1e-16 and 40 ps rows,
in the same order.

.. list-table::
   :header-rows: 1

   * - Setting
     - rise_transition (ps)
     - Moved at half the step (ps)
     - Analysis time
   * - 10 ps, ngspice defaults (earlier)
     - 26.74
     - 1.22
     - 1.00
   * - 5 ps, ngspice defaults
     - 25.53
     - 0.40
     - 1.7
   * - 1 ps, ngspice defaults
     - 25.11
     - 0.02
     - 8.1
   * - 10 ps, tolerances of the table
     - 25.16
     - 0.06
     - 1.62
   * - 20 ps, tolerances of the table
     - 25.13
     - 0.02
     - 1.21
   * - 20 ps, ``chgtol`` 1e-16
     - 25.18
     - 0.07 (0.10 at 1.5 ns, bound 0.126)
     - 0.87
   * - 40 ps, tolerances of the table
     - 25.18
     - 0.09
     - 1.00

A largest step alone had to come down to 1 ps to hold the bound, at 8 times
the analysis time. The 20 ps setting of the table holds it with the
widest margin for its cost. The two cheaper settings move by 0.07 to 0.10 ps
at the corners, close to the 0.126 ps bound, and points between the corners
move by more: with the chosen setting dfxtp_4's rise_transition at
0.122474 ns and 0.0005 pF moves by 0.100 ps, against 0.040 ps at the worst
corner. Over a whole clock-to-Q job the chosen setting costs 103 transients
per core-minute against 162 before, with its 9 check runs
(``doc/benchmark.rst``). The review measured 1.52 times the analysis time
of the earlier setting over the whole 7 by 7 grid.

4 Clock-to-Q and pin capacitance
--------------------------------

Q rises and falls in one transient. Three rising clock edges capture D low
(which sets a known state), D high and D low. Each D edge is placed its own
full ramp plus the clock's full ramp plus 2 ns before the edge that captures
it, and is held as long after it. The clock period is sized from the ramps and
from Q's settling at the load. Before the table, Q's settling time is measured
at the largest slew and at the smallest and largest load, each from an
allowance of 2 ns plus 20 ns/pF that doubles at most 3 times. Every point then
allows 1.5 times the settling fitted as a straight line in load, plus 0.2 ns.
A run in which Q has not settled within 1% of its rail before the next D edge
stops with an error.

The table starts on the kit's 7 by 7 grid of clock slew and Q load. Its value
at the geometric and the arithmetic midpoint of every interval is then
simulated directly. Where the interpolated value misses 5% or 2 ps, the
specification's bound, the midpoint becomes an index point and its whole row
or column is simulated, with at most 4 points added per axis and no limit on
their total. A table that still misses is left out of the written library and listed by name with its
measured error.

Pin capacitance is charge over swing. The charge that the pin's source
delivers over a rising and a falling ramp at the first slew of the grid is
divided by VDD, with D measured while CLK is low and CLK while D and Q are
low. ``capacitance`` is the mean of the rise and fall figures.

4.1 Setup, hold and pulse width
-------------------------------

A constraint is the least skew between the 50% points of the data edge and
the capturing clock edge at which the cell still passes. Every transient of a
constraint job holds two rising clock edges. The first stores the level
opposite to the one under test, so that Q must switch at the second, and D
moves only after Q has settled from the first. The pass rules are those of
the kit's ``violation_delay_degrade_pct`` (10% at tt), read from the kit's own
group of the same arc. The following table gives each test.

.. list-table::
   :header-rows: 1

   * - Test
     - D
     - Passes when
   * - setup
     - moves to the new level ``skew`` before the clock
     - Q crosses 50% toward the new level no later than 1.1 times the
       reference clock-to-Q, then stays within 10% of VDD of it to the end
   * - hold
     - reaches the level to capture 1 ns beyond both half ramps before the
       clock, and leaves it ``skew`` after
     - as setup, so a glitch on Q above 10% of VDD fails
   * - high pulse
     - reaches the new level long before the clock
     - the rising edge captures it as setup does, and the falling edge
       ``skew`` later leaves Q as it is
   * - low pulse
     - moves while the clock is high from the first edge
     - the rising edge that ends a low pulse ``skew`` wide captures it as
       setup does

``rise_constraint`` is the rising D edge: the arriving edge of setup and the
leaving edge of hold. The reference clock-to-Q is measured in the same deck
with the data edge 1 ns beyond both half ramps ahead of the clock, at the
related slew and the first constrained slew. The data slew does not reach Q
from that far: over the constrained slews 0.01 to 1.5 ns at one related slew
the reference moved by at most 0.12 ps in a trial run of the first build of
the setup_rise job. Q carries 0.0005 pF, the first load of the clock-to-Q
grid. A pulse is never narrower than its full-swing ramps. The narrowest
full-swing pulse is tried first and written when it passes, which is what the
kit writes at large slews, and a search above it is made only when it fails.
At the smallest slew the narrowest full-swing pulse must fail, because a
level that passes there has no race, and the job stops with an error that
names it.
Both data levels are searched at each slew and level, and the wider pulse is
written.

A search is a bisection. Its cold bracket reaches the clock ramp plus the
data ramp plus the reference clock-to-Q (all full swings) on each side of
zero skew. Both ends are simulated first, and ends that agree move the wrong
end away until the width doubles, at most 3 times. Ends that still agree, or
a passing end that fails while the failing end passes, stop the job with an
error that names the arc, the point and the bracket. Halvings continue until
the last interval is at most 0.12 ps, which takes 15 halvings for a 2 ns
bracket. A grid point starts from a warm bracket of +/- 20 ps around the
value that the points already solved predict (the parallelogram over the
nearest solved corner, else a line along a solved row or column). The warm
bracket widens as a cold one does, and only a warm bracket that still does
not straddle falls back to the cold one.

The table starts on the kit's 3 by 3 grid with the arithmetic midpoint of each
interval added, which gives 0.01, 0.255, 0.5, 1.0 and 1.5 ns on both axes. Its
geometric and arithmetic midpoints are then held to 1.5 ps, half the
specification's 3 ps, by two transients each. The lookup L is tried at
L − 1.5 ps and L + 1.5 ps, and because a larger skew passes, the point lies
within the bound exactly when the first fails and the second passes. Only a
midpoint that misses is searched in full, and it then becomes an index point
as in the clock-to-Q table, at most 8 on one axis and 12 in all. A table
therefore never holds more than 121 grid points (11 by 11, or 13 by 9), which
bounds the run time of one job, because the transients grow with the product
of the two axes. The other half of the 3 ps is left for points between the
checked midpoints and for the offset between this testbench and another, which the architecture (section 3) puts at about
1.3 ps on dfxtp_1's hold fall table. On that committed table, which was
built with its midpoints held to 3 ps, this method's own search found 2.8 ps
at the arithmetic midpoint (0.01, 0.3775) ns of the data interval 0.255 to
0.5 ns (``doc/results.rst``, section 7.1).
A table that still misses 1.5 ps after its added points is left out of the
written library (section 6).

Each table has five unseen points, taken from its own final grid. Five
anchors, (0.02, 0.03), (0.18, 0.62), (0.42, 0.09), (0.9, 1.1) and
(1.37, 1.4) ns of related and constrained slew, each pick the cell of the
grid that holds them. The point is placed at 0.7 of the cell's related
interval and at 0.65 of its constrained interval, both linear fractions.
Both midpoints of an interval lie at fractions of at most 0.5 (the
arithmetic one at 0.5, the geometric one at 1/(1 + sqrt(r)) for an interval
whose ends have the ratio r). Every point is therefore at least 0.15 of its
interval from each checked midpoint and 0.3 from each grid line. A curvature
along one axis leaves a bilinear error proportional to t(1 − t) at the
fraction t, so the points see 84% and 91% of the error at the arithmetic
midpoint.

An anchor that falls in a cell that an earlier anchor holds moves up the
related axis to the next free cell, and from the top cell down to the
nearest free one. An anchor outside the grid takes the nearest end cell. An
axis of fewer than two points, or a column with no free cell left, is an
error. No two anchors share a cell of the starting grid, and added index
points only split cells, so the rule acts only on grids coarser than the
starting one. The following table gives the points of the starting grid.

.. list-table::
   :header-rows: 1

   * - Anchor (ns)
     - Cell (ns)
     - Unseen point (ns)
   * - 0.02, 0.03
     - 0.01 to 0.255, 0.01 to 0.255
     - 0.1815, 0.16925
   * - 0.18, 0.62
     - 0.01 to 0.255, 0.5 to 1.0
     - 0.1815, 0.825
   * - 0.42, 0.09
     - 0.255 to 0.5, 0.01 to 0.255
     - 0.4265, 0.16925
   * - 0.9, 1.1
     - 0.5 to 1.0, 1.0 to 1.5
     - 0.85, 1.325
   * - 1.37, 1.4
     - 1.0 to 1.5, 1.0 to 1.5
     - 1.35, 1.325

The job searches its points from cold brackets after the table is final. The
writer holds the table to them within 3 ps, and it stops on a result whose
points are not those of the grid that it writes. ``make unseen`` searches
the same points again on the written file (section 4.2).

The pulse-width table starts on the kit's slews with the arithmetic
midpoint of each interval added (0.01, 0.255, 0.5, 1.0 and 1.5 ns), and its
data edge takes the first constrained slew of the kit's setup table. Up to
about 0.11 ns for the high pulse and 0.18 ns for the low one (searches of
both cells from 0 to 0.3 ns on commit af57e39), the width is the cell's own
race limit, which rises slowly with the clock slew. Above
that the narrowest full-swing pulse, slew / 0.6, passes. The curve therefore
bends inside the kit's first interval, and a straight line over that
interval lies far above the cell. The high and low tables share one
``index_1`` and are refined together as the clock-to-Q table is. The
geometric and the arithmetic midpoint of every interval are searched, and a
midpoint at which either table misses half the specification's bound, 2.5%
of the searched width or 1 ps, whichever is larger, becomes an index point,
worst miss first. Half the bound is used because a bend inside an interval
leaves, at the bend, at most twice the error found at the interval's
arithmetic midpoint. The ideal clock is held to the same half bound. Slew 0
is looked up below the first row, linearly from the first interval as
OpenSTA does, and simulated with a clock ramp of 1 ps. A miss there adds the
geometric midpoint of the first interval, which moves the slope of the
extrapolation toward the first row. At most 8 index points are added. After
the table is final the job searches its unseen slews (section 4.2) from
warm brackets around its values, and the writer holds the table to them
within 5% or 2 ps.

The step check repeats four searches of every setup and hold table at half
the step, all on the final grid. They are at the first and the last grid point (0.01, 0.01
and 1.5, 1.5 ns), at the arithmetic midpoint of the second constrained
interval at the first related slew (0.01, 0.3775 ns on the starting grid),
and at the first unseen point (0.1815, 0.16925 ns on the starting grid). A
midpoint that two transients decided is searched at the job's step first,
from a warm bracket around its lookup. Each half-step
search starts from a warm bracket around the job's value, and the two must
agree within 0.3 ps, a tenth of the bound. The pulse-width job repeats five
slews at half the step for both levels, on the data level written, each
within the same 0.3 ps. They are the first and the last index point, the
ideal clock, the arithmetic midpoint of the first interval of the final grid
(a refinement midpoint) and 0.1 ns (an unseen slew).

4.2 Unseen-point gate
---------------------

``make unseen`` holds every setup and hold table of the Liberty files in a
folder to fresh ngspice searches at the table's five unseen points, within
the specification's 3 ps, and every pulse-width table at its unseen slews
within 5% or 2 ps. The job takes the points from ``index_1`` and
``index_2`` of the written table by the rule of section 4.1, so it searches
the points that the characterisation job searched. The folder is
``liberty/<corner>`` unless ``LIBERTY_DIR`` names another, so the gate
judges the committed library, including the cells that CI does not
characterise again. Each table is read from its file with the project's own
Liberty reader. Each table is one job with one ngspice worker, listed in a
make file by ``flow/unseen_jobs.tcl`` and run with ``make -j JOBS``. Its result is written under
``build/unseen/<kind>-<corner>/<folder>/<cell>/``.

At each point the job measures the reference clock-to-Q at the related slew
and looks the table up (L). It then simulates L − 3 ps, which must fail, and
L + 3 ps, which must pass, and these two transients decide the point. The
search continues inside that bracket until the last interval is at most
0.12 ps, which takes six halvings (0.094 ps), and the error is L less the
least passing skew found. A bracket whose ends agree widens by doubling, at
most 3 times, and then falls back to the cold bracket of section 4.1, so a
far miss is reported as a miss with its error and never as a bracket error.
A job makes 45 transients: a reference at each of the five related slews
and 8 a point.

A pulse-width table (``rise_constraint`` for the high pulse,
``fall_constraint`` for the low one) is one job as well. Its unseen slews
are taken from its written ``index_1`` and are listed in the following
table. The points at 0.7 of an interval lie at least 0.2 of it from both of
its midpoints. The refinement of section 4.1 also holds the ideal clock, so
half the first index point is the point below the first row that the job's
refinement never searched. 0.1 ns lies inside the kit's first interval,
near the bend of the high pulse.

.. list-table::
   :header-rows: 1

   * - Slew (ns)
     - Looked up
     - Simulated
   * - 0 (ideal clock)
     - below the first row, linearly from the first interval, as OpenSTA
       does
     - with a clock ramp of 1 ps
   * - half the first index point (0.005)
     - below the first row, as for the ideal clock
     - at that slew
   * - 0.7 of every interval of ``index_1``
     - between index points
     - at that slew
   * - 0.1
     - between index points
     - at that slew

At each slew both data levels are searched as the characterisation job
searches them, each from a warm bracket around the table's value, and the
wider pulse is kept. A point passes where the table lies within 5% of that
width or 2 ps of it, whichever is larger, the specification's bound on
points that the fit never saw. A slew that lies on ``index_1`` stops the job
with an error.

``flow/check_unseen.tcl`` then prints one row a table, with its worst error,
the point and PASS or MISS, and exits with 1 on any miss. A table that the
file's banner or ``left_out.txt`` names as left out counts as a miss. A
missing Liberty file or table, a garbled table, a missing result, a result
whose points are not the unseen points of the table's grid and a result
whose lookups differ from the file's, because it was made from another
table, stop the report with the file named, as does a pulse-width verdict
that its error and bound do not give. The following table
gives the variables of ``make unseen``.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Use
   * - ``LIBERTY_DIR``
     - ``liberty/$(CORNER)``
     - folder of the Liberty files, such as ``build/liberty/extracted/tt``
   * - ``CELLS``
     - every ``.lib`` file of the folder
     - cells to check
   * - ``JOB_KINDS``
     - every setup, hold and pulse-width job
     - jobs to run, such as ``hold_fall`` or ``min_pulse_width_rise``
   * - ``CORNER``, ``KIND``
     - ``tt``, ``extracted``
     - conditions and netlists of the searches
   * - ``JOBS``
     - the number of cores
     - jobs at once

``make unseen`` builds the shell and the extracted netlists of its cells
first. A missing folder or Liberty file stops it with a message that names
``make lib`` and ``make liberty``, which write them. The job takes other
points with ``-points``, which is how the points of section 7.1 of
``doc/results.rst`` were searched.

5 Rules for parts not built yet
-------------------------------

The second review of the plan raised cases against parts that have no code
yet (``doc/design_review.rst``, section 3). Their rules are fixed here so
that the parts are built to them. Each stands on ``signoff/pending`` until it
is built.

5.1 Holding resistance
~~~~~~~~~~~~~~~~~~~~~~

A quiet victim driver is modelled from a DC sweep of its output in ngspice,
from 0 V to VDD with the inputs held, for each cell output and level. The
holding resistance at a peak displacement Vp is the one that carries the same
charge as the device up to that peak, Vp² / (2 ∫₀^Vp I dV), and the driver's
own output capacitance, measured in ngspice, is added at its pin. The solver
starts from the resistance at 10% of VDD and iterates it to the solved peak at
the driver pin until the peak moves by less than 1 mV, at most 10 times; a
peak below 10% of VDD keeps the first resistance. A secant resistance at the
peak is not used, because the device carries more current than V/R(Vp) at
every voltage below the peak and the secant model overshoots (the review of
these rules, ``doc/design_review.rst``, section 4).

The solver is held to ngspice with the same linear driver within 15 mV, the
specification's bound. The far-end glitch peak is also gated against ngspice
runs of the same nets driven by the transistor-level cell within 15 mV. Where
the measured class needs more, the bound is one figure for the class, at most
twice the specification's, with its measured reason written beside it. The
checker's verdict is compared with the transistor-level run wherever the
ngspice margin exceeds 15 mV plus the height that 5% of width is worth at that
point. Inside that band only the margins are compared, within the band, and
the net is listed.

5.2 Immunity playback
~~~~~~~~~~~~~~~~~~~~~

A curve starts at its 5 ns height, which is found by bisection on height at a
width of 5 ns, and not at the DC threshold, where no finite width upsets the
cell. The 8 heights are spaced from there to the full swing. A glitch below
the 5 ns height is safe up to 5 ns, and a wider one is judged against the DC
threshold.

Playback covers every interval of a curve, the lowest one included. Within
each interval, heights that no characterisation used are played back with the
checker's own interpolation, and a height is added where the played-back
boundary lies more than 5% in width from the interpolated one. At most 4
heights are added per interval, and an interval that still misses is listed
with its error. The propagation tables are gated at unseen points of height,
width and load in the same way.

5.3 Glitch alignment on D and GATE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each height the position of the glitch's trailing edge is searched around
the capturing or closing edge for the least upsetting width: the rising CLK
edge for a flip-flop's D, the falling GATE edge for dlxtp_1's D, and the
rising CLK edge for sdlclkp_2's GATE. The search is not bounded by the
full-swing setup-to-hold window, because a low glitch needs a longer setup
than a full-swing edge.

The search is bounded by count. The earliest trailing-edge position at which a
5 ns glitch upsets the cell is found first, by bisection on position. A
golden-section search then runs from there over 400 ps, to an interval of
10 ps, in at most 12 probes, each a bisection on width. A probe that does not
upset the cell at 5 ns lies outside the window and is not a result. A height
is written as immune only when no position upsets the cell at 5 ns. Each
height starts from the optimum of its neighbour with a bracket of ±30 ps.

Playback sweeps the alignment in 5 ps steps over two search intervals either
side of the optimum found. CI runs the D and GATE curves at one level only,
and Table 4 and Table 11 of the plan are recounted at the measured 0.23 s a
transient before the part is built.

5.4 Clock gate disable cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Wherever the clock pulse must be suppressed, in setup and in hold searches
alike, the pass rule requires GCLK to stay below 10% of VDD for the whole
high phase of CLK.

6 Liberty writer
----------------

``flow/write_liberty.tcl`` writes one file for each cell and corner from the
result files of its jobs. The following table lists the timing groups that
are written for dfxtp_4 and dfxtp_1. Each template is named by its table
size, such as ``sneakpulse_constraint_6x5`` for a grid that gained one
related slew.

.. list-table::
   :header-rows: 1

   * - Pin
     - ``timing_type``
     - Tables
     - Template variables
   * - Q
     - ``rising_edge``, ``non_unate``
     - ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
     - ``input_net_transition``, ``total_output_net_capacitance``
   * - D
     - ``setup_rising``, ``hold_rising``
     - ``rise_constraint`` for rising D, ``fall_constraint`` for falling D
     - ``related_pin_transition``, ``constrained_pin_transition``
   * - CLK
     - ``min_pulse_width``
     - ``rise_constraint`` for the high pulse, ``fall_constraint`` for the low
       pulse
     - ``related_pin_transition``

Constraint groups carry no ``timing_sense``, and their values are written as
measured, with no margin. The ``max_transition`` of every input is the
largest slew of any written table. The script test ``writer_opensta`` reads a
written file into OpenSTA and compares its library setup and hold times, for
rising and falling D, and its required high and low pulse widths with the
project's lookup of the result tables at one point off the grid (0.37 ns on
CLK, 0.7 ns on D), within 0.1 ps.

A setup or hold table is left out of the file when its refinement still
misses between grid points, or when its lookup at any unseen point differs
from the direct bisection there by more than 3 ps, the specification's bound.
A pulse-width table is left out by the same rules, when its refinement
still misses half its bound or when it lies more than 5% or 2 ps from the
job's search at any unseen slew. An unseen point that lies on an index value
of the final grid stops the writer with an error. A group whose two tables
are both left out is not written, and the cell is written with the rest. Each table left out is
named with its error in the file's banner and in the corner's
``left_out.txt``, under the key ``cell/pin/timing_type/table``.

``make unseen`` (section 4.2) holds the written files to the same bound with
searches of its own. The planted fault
``tests/faults/setup_rise_fall_swap.patch`` exchanges the two tables of
dfxtp_4's ``setup_rising`` group in the writer. The script test
``unseen_fault`` shows that the report catches it on results that stand in
for the jobs, and the fault's entry in ``signoff/sneakpulse.toml`` runs the
jobs on the rewritten file.

6.1 Cells left out
------------------

A delay arc is an arc that ends on an output, such as clock-to-Q. A cell
whose delay arc is left out is not written at all, because STA would take a
flop with no launch delay as a path that starts at zero. The same holds for a
cell whose every arc is left out. The older file at the cell's path is
removed, and ``left_out.txt`` holds the cell under its name as well as each
arc and table under its key.

The writer also gives the row that lists the cell on ``signoff/pending``. It
is the key ``NAME:liberty:KIT_CELL/CORNER/present``, two spaces and the
reason. NAME is the signoff configuration that judges the library
(``sneakpulse`` for the extracted netlist, ``plain`` for the plain one), and
KIT_CELL is the kit's cell name, such as ``sky130_fd_sc_hd__dfxtp_4``. The
reason names the library and its conditions, the arc, each table that
misses with its error in ps and in percent at its slew and load, and the
result file. ``flow/write_liberty.tcl`` writes the rows of a corner to
``pending.txt`` beside ``left_out.txt`` and prints them at the end of its
output. The build does not edit the committed ``signoff/pending``.

6.2 Result checks
-----------------

The writer rejects a result that is well formed but cannot be a measurement.
The following table gives the rule of each value that it reads.

.. list-table::
   :header-rows: 1

   * - Result
     - Values
     - Rule
   * - ``clock_to_q``
     - ``cell_rise``, ``cell_fall``
     - positive
   * - ``clock_to_q``
     - ``rise_transition``, ``fall_transition``
     - at least 0.1 ps
   * - ``pin_capacitance``
     - ``rise_capacitance``, ``fall_capacitance``, ``capacitance``
     - positive
   * - ``setup_*``, ``hold_*``
     - ``values``, the simulated value of each unseen point
     - any sign
   * - ``setup_*``, ``hold_*``
     - ``reference``
     - positive
   * - ``min_pulse_width``
     - ``high``, ``low``, ``reference``, the widths of each unseen slew
     - positive

Every number must also be finite, so a NaN or an infinity fails wherever it
stands. The 0.1 ps is the floor of the step check of section 3.1, below
which a transition cannot be told from zero, and a transition of exactly
0.1 ps is accepted. The message names the result file, the key and
the point, and gives the commands that remake the file from the project
root, for example::

    rm build/results/extracted/tt/dfxtp_4/clock_to_q.tcl && make liberty CELLS=dfxtp_4 CORNER=tt KIND=extracted

The file must be removed first, because ``make liberty`` does not remake a
result that is newer than its inputs. A number that cannot be read at all is
reported as garbled, with no such commands.
