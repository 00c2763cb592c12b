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
every transient is made by ``alterparam``, ``reset`` and ``tran`` with a 10 ps
largest step. A failed transient, a measure that does not trigger or an
operating point that does not converge stops the job with an error that names
the arc and the point. No value is defaulted. ``flow/jobs.tcl`` writes the job
list of a corner as a make file, so ``make -j N`` runs it.

4 Clock-to-Q and pin capacitance
--------------------------------

Q rises and falls in one transient. Three rising clock edges capture D low
(which sets a known state), D high and D low. Each D edge is placed its own
full ramp plus the clock's full ramp plus 2 ns before the edge that captures
it, and is held as long after it. The clock period is sized from the ramps and
from Q's settling at the load, and a run in which Q has not settled within 1%
of its rail before the next D edge stops with an error.

The table starts on the kit's 7 by 7 grid of clock slew and Q load. Its value
at the geometric and the arithmetic midpoint of every interval is then
simulated directly. Where the interpolated value misses 5% or 2 ps, the
specification's bound, the midpoint becomes an index point and its whole row
or column is simulated, with at most 4 points added per axis. A table that
still misses is left out of the written library and listed by name with its
measured error.

Pin capacitance is charge over swing. The charge that the pin's source
delivers over a rising and a falling ramp at the first slew of the grid is
divided by VDD, with D measured while CLK is low and CLK while D and Q are
low. ``capacitance`` is the mean of the rise and fall figures.

5 Rules for parts not built yet
-------------------------------

The second review of the plan raised cases against parts that have no code
yet (``doc/design_review.rst``, section 3). Their rules are fixed here so
that the parts are built to them. Each stands on ``signoff/pending`` until it
is built.

5.1 Holding resistance
~~~~~~~~~~~~~~~~~~~~~~

A quiet victim driver is modelled by its secant resistance tabulated against
output displacement from 10% of VDD up to VDD, for each cell output and
level, with the inputs held. The solver starts from the resistance at 10% and
iterates the resistance to the solved peak until the peak moves by less than
1 mV, at most 10 times. The far-end glitch peak and the checker's verdict are
gated against ngspice runs of the same net driven by the transistor-level
cell, within 15 mV and with the same verdict.

5.2 Immunity playback
~~~~~~~~~~~~~~~~~~~~~

Playback covers every interval of a curve, including the one between the DC
threshold and the lowest height. Within each interval, heights that no
characterisation used are played back with the checker's own interpolation,
and a height is added to the curve where the played-back boundary lies more
than 5% in width from the interpolated one. The propagation tables are gated
at unseen points of height, width and load in the same way.

5.3 Glitch alignment on D and GATE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each height the position of the glitch's trailing edge is searched around
the capturing or closing edge for the least upsetting width: the rising CLK
edge for a flip-flop's D, the falling GATE edge for dlxtp_1's D, and the
rising CLK edge for sdlclkp_2's GATE. The search is not bounded by the
full-swing setup-to-hold window, because a low glitch needs a longer setup
than a full-swing edge. Playback uses a finer alignment sweep of its own.

5.4 Clock gate disable cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Wherever the clock pulse must be suppressed, in setup and in hold searches
alike, the pass rule requires GCLK to stay below 10% of VDD for the whole
high phase of CLK.
