Design review
=============

1 Scope
-------

The architecture was reviewed once before any work, by reviewers who had only
the specification and the plan, and a second set of cases was later raised
against the same plan. This table keeps each failing case, its severity, the
fix that the plan took or the reason for none, and the test or run that covers
it. A finding whose part is not built yet names the row of ``signoff/pending``
that stands for it until it is.

Severity is ``high`` where the case gives a wrong library or verdict without
any error, ``medium`` where it stops a run or voids a gate, and ``low`` where
it costs time or coverage only.

2 First review
--------------

The findings of the first review are listed below by their number in the
review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - L1
     - Magic's ``extresist`` grounds every coupling cap and may still print
       it, so a net read from its output has no coupling and every glitch
       vanishes.
     - high
     - Coupling is taken from the capacitance-only pass and spread over the
       resistor nodes; the coupling sum per aggressor is checked within 1%.
     - The two-wire fixture against its hand calculation
       (``script.extract_nets``); ``RcNetBuild.*`` with Magic's raw
       ``extresist`` output failing the coupling check; the
       ``coupling_to_ground`` fault of ``signoff/sneakpulse.toml``.
   * - L2
     - A D glitch with D opposite to the stored Q counted a normal capture as
       an upset, so the narrowest upset had zero width.
     - high
     - D holds a level through the edge and an upset is Q ending opposite to
       it; bracket order is checked.
     - Not built yet: pending ``unbuilt:step:noise_immunity``.
   * - L3
     - A latch or a disabled clock gate has no clock-to-Q edge, so the flop's
       pushout rule cannot judge it.
     - medium
     - A pass rule per cell kind (architecture Table 5).
     - Not built yet: pending ``unbuilt:cell:dlxtp_1`` and
       ``unbuilt:cell:sdlclkp_2``.
   * - L4
     - At ss the slews reach 5 ns, so a fixed 2 ns bracket and settling time
       give the same verdict at both ends.
     - medium
     - Brackets and settling sized from the ramps, at most 3 doublings.
     - Clock-to-Q deck: data placed its own ramp plus the clock's ramp plus
       2 ns from each edge, the period sized from the ramps and Q's settling,
       and a run whose Q has not settled stops with an error. The bisection
       part is not built yet: pending ``unbuilt:arc:dfxtp_*/setup_rising``.
   * - L5
     - The lowest immunity height sat at the DC threshold, where no width
       upsets the cell, so the bisection had no wide end.
     - medium
     - Heights strictly above the threshold, a widest width of 5 ns, a height
       not upset at 5 ns written as immune.
     - Not built yet: pending ``unbuilt:step:noise_immunity``.
   * - L6
     - The hdll derate is 0.75, so a fixed full swing of slew / 0.6 is wrong
       for the second ring.
     - medium
     - Full swing is slew × derate / (upper − lower), all from the header.
     - Unit test of the full swing on the hd header (derate 1.0) and the hdll
       header (derate 0.75) in ``tests/liberty_reader_test.cpp``.
   * - B1
     - Each planted fault rebuilt the whole library, so five faults alone
       passed the CI limit.
     - medium
     - A fault's build remakes only the job its patch touches.
     - The ``clk_inverter_length`` fault remakes dfxtp_4's clock-to-Q and
       pin-capacitance jobs only, with ``make -o build``, so the program is
       not rebuilt; its time is in ``doc/ci_times.rst``. The other faults are
       not built yet: pending ``unbuilt:fault:*``.
   * - B2
     - The run count was about a third too low.
     - low
     - Table 4 recounted, jobs split per search, 10 ps largest step, warm
       starts, one D offset in CI.
     - Transients per core-minute measured by ``bench/transients.sh``
       (``doc/benchmark.rst``); CI step times in ``doc/ci_times.rst``.
   * - B3
     - A 3 by 3 constraint grid cannot hold 3 ps between points, because the
       kit's own setup tables bend by up to 24 ps between 0.5 and 1.5 ns.
     - high
     - Constraint axes start at 5 points, with geometric and arithmetic
       midpoints probed and up to 4 points added per axis.
     - The refinement code is built and unit-tested on the clock-to-Q table
       (``tests/refine_test.cpp``). Constraint tables are not built yet:
       pending ``unbuilt:arc:dfxtp_*/setup_rising`` and
       ``unbuilt:arc:dfxtp_*/hold_rising``, whose rows carry the check at
       unseen points.
   * - B4
     - Playing the sidecar back as a full re-bisection cost 13 to 21
       core-minutes.
     - low
     - Playback at 5% either side of the curve's width, two transients a
       point.
     - Not built yet: pending ``unbuilt:output:noise_sidecar``.
   * - B5
     - The CLK-inverter fault was caught by clock-to-Q alone, whose effect
       falls to 2 to 4% at large loads.
     - medium
     - The fault is caught by CLK's pin capacitance too.
     - The ``clk_inverter_length`` fault of ``signoff/sneakpulse.toml``,
       whose build remakes only dfxtp_4's two jobs and names the item
       ``arcs:sky130_fd_sc_hd__dfxtp_4/tt/capacitance/CLK``; its time is in
       ``doc/ci_times.rst``.
   * - O1
     - The net check compared grounded plus coupling capacitance with the
       ``node`` lines, which hold capacitance to ground only, so every
       coupled net was rejected.
     - medium
     - Grounded capacitance against ``node`` lines, coupling against ``cap``
       lines, resistance against ``.res.ext``, with ``merge`` lines included.
     - The fixture and all twelve chosen nets of the routed block pass
       (``script.nets_spef``, ``make rcnets``);
       ``RcNetChecks.CouplingCapRemovedFails`` and the 1% cases.
   * - O2
     - Pulse-width and recovery searches were planned on levels and edges
       with no race, so ``make lib`` stopped on a bracket error.
     - medium
     - Each cell definition lists the edges and levels measured, following
       the kit's groups.
     - Not built yet: pending ``unbuilt:arc:dfxtp_*/min_pulse_width``.
   * - O3
     - Immunity could not bracket at the DC threshold, a transparent latch has
       no state to flip, and D has no min_pulse_width to meet.
     - medium
     - Heights above the threshold, no curve for the transparent level, the
       clock gate judged at GCLK, the full-height width gated only where a
       pulse width exists.
     - Not built yet: pending ``unbuilt:step:noise_immunity``.
   * - O4
     - One file per cell with the kit's library name makes OpenSTA warn, and
       ``dfflibmap`` on one file with no latch stops.
     - medium
     - Every file has its own library name; Yosys maps with every file of a
       corner at once, never with the kit's library.
     - ``tests/scripts/read_all_sta.sh`` (no warning on the written files, a
       failure on two files sharing a library name) and
       ``tests/scripts/yosys_map.sh``; CI runs ``sta/read_all.tcl`` and
       ``synth/map.tcl`` on the library it writes.
   * - O5
     - The plain netlist misses the kit median by 40 to 65%, so the plain
       library is emptied and what extraction changes is never reported.
     - medium
     - Plain misses are listed by cell with their median error; what
       extraction changes is reported from direct runs of both netlists;
       ``make plain`` runs the plain configuration and CI does not.
     - Not built yet: pending ``unbuilt:output:plain_library``.

3 Second review
---------------

The cases below were raised from the plan alone. Those that held are kept
here. Two did not hold against the plan as it stands: the clock gate's setup
with a falling GATE is already judged by GCLK staying below 10% of VDD through
the pulse (architecture Table 5, disable cases), and the plain library's miss
is the expected outcome of finding O5, listed by name and kept out of CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - The holding resistance is the secant at 10% of VDD, but a glitch that
       matters reaches the DC threshold, where the transistor's secant
       resistance is far higher, so the solver predicts dangerous glitches
       too small. On dfxtp_4 with Q held low the secant is 399 Ω at 0.18 V
       and 856 Ω at 0.9 V (``tests/cases/review/holding_resistance.sh``, an
       ngspice DC sweep of Q on the extracted netlist at tt).
     - high
     - The holding resistance is tabulated against displacement up to VDD
       and iterated to the solved peak; the far-end glitch peak and the
       checker's verdict are gated against ngspice runs with transistor-level
       drivers (``doc/method.rst``, section 5).
     - Not built yet: pending ``unbuilt:review:holding_resistance_secant``.
   * - R2
     - Playback tests the measured heights and the midpoints between them,
       but not the interval between the DC threshold and the lowest height,
       where log-width interpolation can report 20 mV of margin for a glitch
       that upsets the cell (first-order pin, 40 ps, 0.80 V threshold: a
       boundary of 96 ps at 0.88 V against an interpolated 318 ps). The
       propagation tables have no gate.
     - high
     - Playback covers every interval of the curve, the threshold interval
       included, with the checker's own interpolation; heights are added
       until width is within 5%; propagation tables are gated at unseen
       points (``doc/method.rst``, section 5).
     - Not built yet: pending ``unbuilt:review:playback_threshold_interval``
       and ``unbuilt:step:noise_propagation``, whose row carries the check
       at unseen points.
   * - R3
     - D glitch centres were swept only across the full-swing setup-to-hold
       window, but a low glitch needs a longer setup, so the narrowest upset
       lies outside the swept centres and is reported too wide.
     - high
     - At each height the glitch's trailing edge is searched around the
       capturing edge (the falling GATE edge for dlxtp_1 D, the rising CLK
       edge for sdlclkp_2 GATE) for the least width, and playback uses a
       finer, independent alignment sweep (``doc/method.rst``, section 5).
     - Not built yet: pending ``unbuilt:review:d_glitch_alignment``.

4 Review of the amendments
--------------------------

The rules of ``doc/method.rst``, section 5, which answer the second review,
were reviewed once more before any of them is built. The reviewer worked each
case in ngspice at tt on the extracted dfxtp_4 and the plain sdlclkp_2, with a
10-segment RC victim line and an ideal aggressor ramp, and found no fault in
the clock gate's disable rule. The rules were changed as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - A1
     - A secant resistance iterated to the solved peak settles too high,
       because the device carries more current than V/R(Vp) below the peak.
       Against the transistor-level driver the far-end peak was 67 to 217 mV
       high on four nets (400 Ω, 25 fF, 40 fF, 50 ps: 0.714 V against
       0.647 V).
     - medium
     - The holding resistance carries the same charge as the device up to
       the peak, Vp² / (2 ∫ I dV), with the driver's output capacitance
       added; on the same nets the error fell to −4 to −21 mV.
     - Not built yet: the four nets become cases with a transistor-level
       reference; pending ``unbuilt:review:holding_resistance_secant``.
   * - A2
     - A verdict gate with no band fails a model that meets every figure: a
       net at 0.861 V in ngspice and 0.857 V in the solver against a
       0.859 V boundary gives opposite verdicts 4 mV apart.
     - medium
     - Verdicts are compared only where the ngspice margin exceeds 15 mV
       plus the height of 5% width; inside the band the margins are compared
       and the net is listed.
     - Not built yet: unit test of margins +4 and −2 mV (pass) and +25 and
       −5 mV (fail); pending ``unbuilt:review:holding_resistance_secant``.
   * - A3
     - Playback refinement in the threshold interval never ends: on
       dfxtp_4 CLK, low level, the DC trip is 0.8016 V but 5 ns upsets only
       from about 0.816 V, so every added height misses and new heights
       crowd towards the trip.
     - medium
     - The curve starts at its measured 5 ns height; at most 4 heights are
       added per interval and a miss is listed.
     - Not built yet: playback of dfxtp_4 CLK at 0.864, 0.833 and 0.8172 V;
       pending ``unbuilt:review:playback_threshold_interval``.
   * - A4
     - A fine alignment sweep in playback against a one-offset sample fails
       every CI run (dfxtp_4 D: 168.6 ps on the edge against 144.1 ps at
       the best alignment), and running the search in CI instead costs about
       72 minutes on 2 cores.
     - medium
     - D and GATE curves run at one level in CI, each height warm-started
       from its neighbour's optimum (±30 ps), and the playback sweep is kept
       to two search intervals about the optimum; Table 4 and Table 11 are
       recounted before the part is built.
     - Not built yet: the timed CI run; pending
       ``unbuilt:review:d_glitch_alignment``.
   * - A5
     - The alignment search had no bracket, count or stop rule: at full
       height every trailing edge at −60 ps or earlier gives no upset at
       5 ns, so the existing rule writes the height as immune while +20 ps
       upsets at 144 ps.
     - high
     - The earliest upsetting position at 5 ns is found by bisection, then a
       golden-section search of at most 12 probes to 10 ps; a height is
       immune only when no position upsets at 5 ns.
     - Not built yet: unit test that a probe at −60 ps does not mark the
       height immune; dfxtp_4 D at full height within 5% of 144 ps; pending
       ``unbuilt:review:d_glitch_alignment``.

5 Review of the step control
----------------------------

The step control of ``doc/method.rst``, section 3.1, replaced the plan's
10 ps largest step (the plan, section 4) after Q transitions were found to
move by 1 to 2 ps with the step. One fresh reviewer read the change against
the specification and the plan after it was built, because the repair that
asked for it was filed from a review of the built clock-to-Q slice. The
reviewer ran ngspice on dfxtp_4 and dfxtp_1 at tt (all 49 grid points and 102
small-load midpoints, at the job's step, at half of it and at a 0.25 ps
reference), on both plain cells, and whole dfxtp_4 jobs at ss and ff. No
point missed its bound, and no run stopped on a time step or convergence
error. A user's ``.spiceinit`` in the working folder and in ``HOME``, a
relative ``PDK_ROOT``, ``-netlist`` and ``-out`` all held. The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - S1
     - The half-step check ran the four grid corners only, and they are not
       the worst points. On dfxtp_4 rise_transition at 0.122474 ns and
       0.0005 pF moved by 0.100 ps against a 0.126 ps bound, where the
       corners' worst moved by 0.040 ps, and the documents said that every
       figure was checked.
     - low
     - The check runs the smallest load at every slew, where Q is fastest,
       and the largest load at the first and last slew. The documents say
       which points are checked, and that refinement midpoints are not.
     - ``tests/scripts/step_convergence.sh`` (36 figures a cell, one of
       them at 0.122474 ns and 0.0005 pF); the ``step_check`` entry of
       every clock-to-Q result.
   * - S2
     - The check run was said to halve the step, but ngspice sets a
       trapezoidal step from the square root of trtol times the tolerance,
       so an eighth of trtol and chgtol cuts the steps on the Q edges about
       three times (12 against 37 time points on dfxtp_4's rising Q at
       0.01 ns and 0.0005 pF), at 2.85 times the cost of a run.
     - low
     - The stricter check run is kept, and the documents give the square
       root and the measured refinement. The check run takes at most half
       the step everywhere.
     - ``doc/method.rst``, section 3.1; ``StepCheck`` unit test of the
       check run's settings.
   * - S3
     - A user's spinit is still read: with ``SPICE_SCRIPTS`` naming a
       folder whose ``spinit`` echoes a word, the word stood on line 1 of
       the job's log and no line named the file.
     - low
     - The worker unsets ``SPICE_SCRIPTS`` and ``SPICE_LIB_DIR`` before
       ngspice starts, so the installed spinit is read, and the job log and
       the job list name the setting that was passed over.
     - ``SpiceWorker.UserStartUpFileIsNotRead`` (a ``SPICE_SCRIPTS`` spinit
       whose word must not reach the log) and
       ``SpiceWorker.HomeStartUpFileIsListed``.

6 Review of the constraint method
---------------------------------

Before the setup, hold and min_pulse_width jobs were built, one fresh
reviewer read the proposed method (``doc/method.rst``, section 4.1) against
the specification and the plan's sections 3 to 5, 12 and 13. The proposal
checked midpoints by two transients at the lookup plus and minus the bound,
refined constraint tables to 2 ps, halved a bracket down to 0.12 ps, widened
it by moving the wrong end, measured the reference with the data 1 ns beyond
both half ramps, let pulses narrower than their ramps become triangles,
searched fixed unseen points in the table's own job, repeated two points at
half the step, and narrowed the fresh-clone test to the clock-to-Q jobs. The
reviewer ran scratch ngspice decks of dfxtp_4 at tt and recounted the plan's
Tables 4 and 11. The halving count, the reference, the step check, negative
hold and monotone verdicts were found sound. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - C1
     - Triangle pulses gave a different quantity from the kit's. At 1.5 ns
       slew a high pulse passed at 0.431 ns with a peak of 0.586 VDD, where
       every kit min_pulse_width entry at 0.5 and 1.5 ns equals the
       full-swing ramp (0.8333 and 2.5 ns), so STA would accept a clock that
       never reaches the rail.
     - high
     - Only full-swing pulses are simulated. The narrowest one is tried
       first and written when it passes, and a search above it is made only
       when it fails. A pulse narrower than its ramps is an error.
     - ``ConstraintPlan.PulseNarrowerThanItsRampsIsAnError``; the
       min_pulse_width result of dfxtp_4 and dfxtp_1 (2.5 ns at 1.5 ns).
   * - C2
     - The plan's Tables 4 and 11 no longer held. 112 midpoints a table at
       3 runs each, failed midpoints searched in full and added index points
       came to 4,800 to 8,600 transients for dfxtp_4, against 2,240, and CI
       would pass 60 minutes on 2 cores.
     - medium
     - The refinement bound is the specification's 3 ps, not 2 ps. One
       reference serves each related slew. The timed runs replace the
       estimates, in ``doc/benchmark.rst`` and ``doc/ci_times.rst``.
     - The timed CI run of ``doc/ci_times.rst``; the transient count of
       every result file.
   * - C3
     - A warm bracket of +/- 20 ps around a neighbour's answer seldom
       straddled on the 5-point grid, where neighbours differ by 11 to
       148 ps, so most warm searches cost a cold one plus two runs.
     - low
     - The warm bracket is centred on the value that the solved points
       predict (a parallelogram or a line), and a warm bracket that does not
       straddle widens outward as a cold one does before the cold bracket is
       tried.
     - ``ConstraintPredict`` and ``Bisect.WarmBracketWidensOutward`` unit
       tests.
   * - C4
     - Unseen points searched in the table's job compare the job's table with
       the job's own runs, so a writer that swaps rise and fall is not seen.
     - medium
     - The direct values are kept in the result file, and ``make unseen``
       compares them with a lookup of the written Liberty file after the
       writer. The swap fault's build rewrites only dfxtp_4's file, and its
       ``[[fault]]`` entry runs ``make unseen``.
     - ``[[fault]]`` setup_rise_fall_swap; ``tests/scripts/unseen_fault.sh``.
   * - C5
     - The unseen point (0.75, 0.12) lay on the arithmetic midpoint of
       [0.5, 1.0], which refinement may add as an index point, and (0.17,
       0.7) lay 0.007 ns from the geometric midpoint 0.7071.
     - low
     - Five fixed points are chosen at least 5% from every starting grid
       point and every midpoint of it, and the writer stops on an unseen
       point that lies on an index value of the final table.
     - ``ConstraintVerdict.UnseenPointsLieOffTheGridAndItsMidpoints``.

7 Review of the net reader amendment
------------------------------------

The plan took each net's grounded caps from the ``extresist`` pass, less the
coupling that ``extresist`` moved to the substrate. On Magic 8.3.629 the
rnode caps of that pass hold no capacitance to ground at all, only the
``cap`` lines that name the network's first cell pin (36.41 aF on the
two-wire victim, against 4911.29 aF to ground and 11333.66 aF of coupling,
``doc/nets.rst`` section 7.4). The amendment takes a net's capacitance to
ground from the capacitance-only pass instead (its ``node`` line, each cell
pin's own node, the ``merge`` corrections and the caps to names of no signal
net), spreads the wire part over the resistor nodes by the length each
carries, and keeps the plan's coupling placement and four checks. Before it
was built, one fresh reviewer read it against the specification and the
plan's sections 7 to 9 and 12, ran Magic on the fixture, the routed block
and cut-down copies of it, and drove a model of the reader's nets in
ngspice. The planted fault, an overlap at a crossing and supply coupling
were found sound. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - A ``merge`` correction is routing capacitance, much of it from other
       nets' cells (``d1_aggressor``'s line is -407.70 aF with its sink cell
       alone and -2254.31 aF with every cell placed), not the pin's. Put on
       the sink pin node it leaves every block sink below zero, down to
       -1899 aF, and a transient of the net grows without bound.
     - high
     - The merge corrections are spread with the wire part by length, never
       put on a pin node, and the ground check rejects a node below zero.
       The split of a merge line for the pin part of the timing and glitch
       views is left to those views.
     - ``RcNetChecks.NegativeNodeIsRejectedWithTheSumKept``; no node below
       zero in ``tests/cases/nets/block.spef``. The views keep the merge
       corrections with the routing, and the ground comes from the flat
       extraction (section 9, V1).
   * - R2
     - Coupling to a signal net that has no resistor network had no rule, so
       a reader could drop it with no error (up to 1200.6 aF on
       ``gate_aggressor``, 912.1 aF on ``icg_clk_victim``).
     - high
     - Such a cap ends on the aggressor's driver pin, and the coupling check
       runs over every aggressor of the first pass.
     - ``RcNetChecks.CouplingToAnAggressorWithoutNetworkIsChecked``.
   * - R3
     - The grounded reference left out the caps to no net, and the
       resistance reference held the resistors from a pin to itself, so a
       correct reader failed by 2.17% to 25.48% on C and 13.9% to 24.6%
       on R.
     - medium
     - The grounded reference adds the caps to no net, and the resistors
       dropped from a pin to itself are added back and reported.
     - ``RcNetChecks.GroundJustPastOnePercentFailsBothWays``,
       ``RcNetChecks.ResistanceJustPastOnePercentFailsBothWays``; the
       fixture and the block pass (``script.nets_spef``, ``make rcnets``).
   * - R4
     - Magic's SPICE text, which the plan's solver gate includes as it
       stands, joins each sink pin to its driver. With ngspice on both
       decks a correct reader misses 15 mV of glitch on all five block pairs
       (15.58 to 16.81 mV), and a net with its resistance doubled passes the
       delay bound.
     - medium
     - Left to the solver, which must take its reference deck from an
       independent reading of Magic's files. Proposed: a second builder of
       the nets, written apart in the test.
     - Pending ``unbuilt:step:solver``, whose row names the case;
       ``script.extract_nets`` holds the joined sink of the fixture's SPICE
       text as a known fact of Magic 8.3.629.
   * - R5
     - Table 7's pi total against the full net misses 0.1% by the pin part
       (0.40% on the fixture victim, 5.95% on ``d1_aggressor``) once the
       reduction reads a view.
     - medium
     - Left to the reduction: each model is compared with the view it was
       reduced from, and the pi total with that view's total.
     - Pending ``unbuilt:step:reduction``.
   * - R6
     - No committed net had a branch, so junctions in the placement and the
       reduction were never exercised.
     - low
     - The branched nets ``data_in`` (2 sinks) and ``clk`` (7 sinks, 66
       nodes) are chosen as well, from ``nets/branched.txt``.
     - ``make rcnets`` in every CI run.

8 Review of the pin shapes
--------------------------

A probe of the flow's routed gcd block found that Magic's nets hold the
abstract cells' pin shapes, which the cells' own extraction and Liberty pin
capacitance already hold. Architecture section 7 was changed to keep the pin
part out of the net, and one fresh reviewer read the change. Its findings,
P1 to P5 of the review of the architecture, are listed below with what now
covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - P1
     - The solver's gate ran on the stripped net against a deck of Magic's
       text as it stands, and the transistor-level study counted the pins
       twice.
     - high
     - The reader keeps the full net and derives the timing and glitch
       views; the solver's gate runs on the full net and the
       transistor-level runs on the views.
     - ``RcNetViews.*`` and ``Spef.FullViewHoldsTheNetAsExtracted``; the
       gate and the study are not built yet: pending
       ``unbuilt:step:solver``.
   * - P2
     - The four checks test only the sum, so a reader that keeps a pin's
       capacitance and reports zero beside it passes.
     - high
     - Each abstract cell is extracted on its own, and the pin-part check
       holds every pin's booked part to it and each view to the full net
       less its parts.
     - ``RcNetViews.PinPartLeftOffTheNodesOrUnbookedFails``, the fault
       ``view_keeps_pins``; the pin fixture against its hand calculation
       (``script.extract_pins``); every block net in ``make rcnets``.
   * - P3
     - A ``merge`` line's capacitance is an overlap correction, not the
       pin's capacitance.
     - high
     - Changed again by the amendment of section 9: the correction stays
       with the routing, held by the flat extraction, and the pin part is
       the pin's own node and its cell's own lines to ground.
     - ``script.extract_pins``: the correction by hand, -150.59 aF against
       Magic's -150.59 aF, and the reader's views against the hand figures.
   * - P4
     - Coupling between two pins of one instance was dropped, but the
       immunity runs drive the pin from an ideal source.
     - medium
     - The glitch view keeps every coupling cap; only the timing view
       leaves out same-instance pin coupling.
     - ``RcNetViews.SameInstanceCouplingIsInTheGlitchViewOnly``. Its value
       is the abstract's, not the layout's: V4 of section 9.
   * - P5
     - ``sta/read_all.tcl`` would read the OpenRCX SPEF of the whole block.
     - low
     - The OpenRCX SPEFs are parsed by ``tools/spef_nets.py`` for the
       report alone. ``sta/read_all.tcl`` reads the ``.lib`` files of one
       folder and no SPEF, and ``sta/read_spef.tcl`` reads only the
       project's own SPEF.
     - ``script.openrcx_report``, ``script.spef_nets``; the report in
       ``doc/openrcx.rst`` names its source files.

9 Review of the pin-part amendment
----------------------------------

The pin part of section 7 of the architecture, the pin's node plus the
``merge`` correction, is negative on every net of the routed block (-0.14
to -2.13 fF), and Magic writes one correction for a whole name class, so a
per-instance correction does not exist in its files. The amendment made the
pin part the pin's own node with its cell's own lines to ground, kept the
correction with the routing, and checked each pin against the cell extracted
on its own. One fresh reviewer read it against the specification and the
architecture's sections 7 to 10 and 12, and ran Magic on the fixture, the
block, eight cut-down blocks and ten one-route cases, a flat extraction of
each, the abstract cells on their own, the cells' layouts and ngspice. The
amendment's table, the single correction per class, the sign argument, the
parent's same-instance lines as routing and the rejection of a via moved
onto another pin were found sound. The figures of the findings come from the
reviewer's own runs at commit 3825a41, before the amendment was built. The
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - V1
     - Magic's hierarchical corrections are not always physical: against a
       flat extraction of the same DEF the hierarchical full net was -7.83%
       on ``data_in`` (6189.4 against 6715.0 aF), -7.72% on ``clk`` and
       -3.84% on ``d1_aggressor``, while the reader passed its checks. A
       merge line removed ``data_in``'s whole metal3, which no cell has.
     - high
     - Each net's capacitance to ground is the flat extraction's node line;
       the cap lines, which agree within 0.4%, stay hierarchical.
     - ``make rcnets``: the block's full nets now lie within 0.35% of the
       reviewer's flat totals (clk 10508.9 against 10502.1 aF, from the
       hierarchical cap lines); ``RcNetBuild.TwoWireFiguresFromMagic``;
       ``RcNetBuild.MissingFlatExtractionOrNetFails``.
   * - V2
     - No check tested the views themselves: a reader that strips one of
       clk's seven pins passes the per-pin comparison and OpenSTA's sum.
     - high
     - The pin-part check holds each view's total to the full net less
       its parts, and a second reading written apart from the reader
       recomputes every view from Magic's files.
     - The fault ``view_keeps_pins``; ``tools/net_split.py`` in
       ``make rcnets``, ``script.nets_spef``, ``script.extract_pins`` and
       ``script.net_split``.
   * - V3
     - The hand total P + M leaves out the parent's cap lines that the views
       keep, and a via's li1 pad is not always whole inside the pin.
     - medium
     - The fixture's timing view is held to P + M by hand plus the top
       file's cap lines read from Magic's file; those lines are not worked
       out by hand. The fixture's via pads lie whole inside the pins.
     - ``script.extract_pins`` (916.40 against 916.40 aF; a pin left in
       fails by 39%).
   * - V4
     - Same-instance coupling from the abstract is not the cell's: dfxtp_4
       CLK-D is 12.53 aF in the abstract and 0 in the layout, sdfxtp_1
       D-SCE 24.41 against 104.24 aF.
     - medium
     - Not built: the glitch view is to take same-instance coupling from
       the cell's layout extraction.
     - Pending ``unbuilt:review:same_instance_layout``.
   * - V5
     - The glitch view loses the sink's input load: on clk_victim held by
       clkinvlp_2 the glitch is 453.63 mV without dfxtp_4's CLK load and
       438.80 mV with it.
     - medium
     - Every linear-driver run adds the project's Liberty pin capacitance at
       each sink pin node, and transistor-level runs add none.
     - Not built yet: pending ``unbuilt:step:solver``, whose row names the
       rule.
   * - V6
     - The top file names a joined net after any of its pins, and the
       reader put every such line on that pin (310 aF of a fill cell's rail
       on one sink in a one-route case).
     - low
     - Only a cell's own lines go whole to the pin they name; the top
       file's lines are placed by shape.
     - ``RcNetBuild.CouplingFollowsTheLengthBesideTheAggressor``,
       ``RcNetBuild.CouplingToNoNetIsGrounded``.

10 Review of the constraint refinement
--------------------------------------

A held-out draw found a fault in the plan's section 3 that no reviewer had
named. Constraint midpoints were held to the full 3 ps, so a midpoint just
under 3 ps passed with no room for the points between the checked midpoints
or for a second testbench. dfxtp_1's hold_rising ``fall_constraint`` lay
4.2 ps from an independent bisection at (0.0141, 0.3908) ns, of which about
1.3 ps was the difference between the two testbenches. The midpoints are now
held to 1.5 ps (``doc/method.rst``, section 4.1). With at most 4 added points
an axis, every setup and hold table of dfxtp_4 then still missed by 1.88 to
2.19 ps (``make sample`` at commit 705d37b), so the plan was amended to allow
8 points an axis. One fresh reviewer read the amendment against the
specification and the plan's sections 3, 4, 12 and 13, with the 14 result
files of ``make lib`` at commit c3ff10d, and recomputed its budgets without
running ngspice. Termination, stability (the two builds agree within 0.072 ps
at shared grid points), the curvature argument, the unseen errors (within
1.12 ps), the transient totals and OpenSTA's reading of the larger tables were
found sound. The findings are listed below, after the draw as H1. With G3
and G5 built, ``make lib`` on commit 68ecacd met the midpoint bound in every
table of both cells with at most 6 points an axis (``doc/results.rst``,
section 7).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - H1
     - A midpoint just under 3 ps passed, leaving no margin: dfxtp_1's hold
       ``fall_constraint`` table of commit 63767e4 lay 2.63 ps above the
       project's own search at (0.0141, 0.3908) ns and 2.81 ps at the
       midpoint (0.01, 0.3775) ns.
     - high
     - Midpoints are held to 1.5 ps, half the specification's bound.
     - ``Refine.ConstraintMidpointPastHalfTheBoundIsSearchedAndAdded``; the
       before and after searches of ``doc/results.rst``, section 7.1.
   * - G1
     - The two runs that decide a midpoint cost more than the plan's whole
       target: dfxtp_4's setup_fall table (11 by 10) checked 822 midpoints,
       714 of them decided by two runs (13 transients a grid point), and
       244 checks lay on intervals that were split later.
     - high
     - Not fixed here. Checking only the final grid's midpoints, and one
       midpoint where an interval's ends differ by a factor of 1.5 or less,
       belongs to the cheaper search of the plan's section 4, which is not
       built yet.
     - The transient count of every result file, given per table in
       ``doc/results.rst``, section 7.
   * - G2
     - The CI sample no longer fits the plan's budget: at run E's 0.282 s a
       transient on 2 cores the sample takes about 2,220 s against 1,102 s,
       the two-cell run about 49 minutes, and Table 11's seven-cell column
       about 79 minutes.
     - high
     - Not fixed here. The two-cell run stays under 60 minutes; the seven
       cells need the cheaper search and a timed run on 2 cores, which the
       constraint-cost work takes up.
     - The step times of the CI run of this change (``doc/ci_times.rst``).
   * - G3
     - With 8 points on both axes a table can reach 13 by 13, about 6,600
       transients or 31 minutes a job, and nothing stops it before the CI
       time-out.
     - medium
     - At most 8 points on one axis and 12 in all, so a table holds at most
       121 grid points; a table that still misses is left out and listed.
     - ``RefineLimits.EightAndEightStopAtTwelveAndListTheMiss``,
       ``RefineLimits.TotalJustReachedMeetsTheBound`` and
       ``RefineLimits.TotalJustPassedMissesAtTheLeastKink``.
   * - G4
     - At about 3,700 transients a table the 46 tables of the seven cells
       cost about 13 core-hours, against the plan's 5.
     - medium
     - Not fixed here, for the reason of G1; the measured cost per table
       replaces the plan's figure in ``doc/results.rst``.
     - ``make lib`` of each cell, with its transient count.
   * - G5
     - The five fixed unseen points can lie next to added grid points:
       (0.18, 0.62) sat at fractions 0.926 and 0.055 of its cell in
       dfxtp_4's setup_fall table and saw about 28% of a midpoint's
       interpolation error.
     - low
     - Each table's five points are taken from its own final grid, at
       fractions 0.7 and 0.65 of the cell that holds each fixed point, at
       least 0.15 of the interval from every checked midpoint.
     - ``UnseenPoints.SetupFallGridOfDfxtp4``,
       ``UnseenPoints.SameCellMovesUpTheRelatedAxis``,
       ``LibertyWriter.UnseenPointsOtherThanTheGridsFail``; ``make unseen``
       on every committed table.

11 Review of the pulse-width refinement
---------------------------------------

The amendment of ``doc/method.rst``, sections 4.1 and 4.2, that mends M1
refines the pulse-width table between its slews and at the ideal clock, and
holds it to its unseen slews in the job and in ``make unseen``. One fresh reviewer read it against the specification and
the plan's sections 3, 4, 5, 12 and 13, with the gate's searches of the
files of commit fc93c59 and dense searches of both cells from 0 to 0.3 ns
(``flow/run_job.tcl`` with ``-points``, both on commit af57e39). The
reviewer modelled the refinement on those searches without running ngspice,
which gave the figures of W1 to W3, and ran OpenSTA on the committed
``dfxtp_1.lib``. The order of the added points, the factor of two at a bend,
the floor of the narrowest full-swing pulse, OpenSTA's lookup below the
first row and the brackets were found sound. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - M1
     - A straight first interval put dfxtp_4's high pulse 83 ps above the
       cell at 0.1 ns, 10 ps below at the ideal clock.
     - high
     - Refinement between slews and at the ideal clock.
     - ``make unseen``, on commit af57e39 and in CI.
   * - W1
     - The ideal clock is held by the refinement, so the gate's search there
       repeats a point that the fit saw. dfxtp_1's low pulse is accepted up
       to 5.87 ps there by the refinement and then held to 11.73 ps by the
       same search, and no point below the first row is unseen.
     - medium
     - Half the first index point (0.005 ns) is an unseen slew, below the
       first row and never searched by the refinement.
     - ``PulseUnseenSlews.StartingGrid``; ``make unseen`` at 0.005 ns.
   * - W2
     - At about 1,700 transients a job and 130 to 400 a gate table, the
       seven cells of the plan would take Table 11's 50 minutes to about 66.
     - low
     - Not fixed here. The two committed cells stay within 60 minutes; the
       gate's decision by two runs a data level belongs to the cheaper
       search of the plan's section 4, with the cells that need it.
     - The step times of the CI run of this change (``doc/ci_times.rst``).
   * - W3
     - Gate points on the floor at both ends of their interval cannot miss,
       and the fixed slews 0.03, 0.06 and 0.18 ns sit beside the added
       points; 0.18 ns sees 3.1 ps of dfxtp_4's low pulse, where 0.17 ns
       sees 7.1 ps.
     - low
     - The fixed slews but 0.1 ns are dropped; 0.7 of every interval stays.
       A floor point costs one run a data level.
     - ``PulseUnseenSlews.EveryIntervalOfARefinedGridAtSevenTenths``.
