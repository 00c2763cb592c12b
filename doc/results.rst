Results at tt
=============

1 Library
---------

The library holds dfxtp_4 and dfxtp_1 at tt_025C_1v80, each with its pin
capacitances and its rising_edge CLK-to-Q arc (cell_rise, cell_fall,
rise_transition, fall_transition) on the kit's 7 by 7 grid. The files in
``liberty/tt/`` were written by ``make lib`` on commit e455354, with the step
control of ``doc/method.rst``, section 3.1, and ``make lib`` on commit d7699e8,
whose step check covers more points, wrote them again unchanged. ``make lib``
on commit 63767e4 added the setup_rising and hold_rising groups of D and the
min_pulse_width group of CLK (``doc/method.rst``, section 4.1) and wrote the
clock-to-Q tables again unchanged. ``make lib JOBS=8`` on commit 09d1076, on
a fresh clone with an empty ``HOME``, wrote the min_pulse_width tables with
their refined grids and every other table of both files again unchanged.
Section 7 gives the constraint results.

The earlier files were written by ``make lib JOBS=4`` on commit 8bb3631,
with a 10 ps largest step and ngspice's default tolerances. Their figures are
kept beside the present ones below. The new step moved every delay by less
than 0.4 ps and shortened the transitions at small loads by up to 2.1 ps
(10% of dfxtp_1's fall_transition at 0.0005 pF), as the following table
gives from a comparison of the two sets of files.

.. list-table::
   :header-rows: 1

   * - Table
     - dfxtp_4, present less earlier (ps)
     - dfxtp_1, present less earlier (ps)
   * - cell_rise
     - −0.26 to +0.29
     - −0.38 to +0.24
   * - cell_fall
     - −0.25 to +0.24
     - −0.31 to +0.28
   * - rise_transition
     - −1.91 to +0.18
     - −1.80 to +0.28
   * - fall_transition
     - −1.10 to +0.14
     - −2.09 to +0.30

2 Time step
-----------

Every job of the ``make lib JOBS=8`` run on commit 68ecacd ran its step check
(``doc/method.rst``, sections 3.1 and 4.1), and no checked figure moved by
more than its bound. Each clock-to-Q job checked 11 points of each of its
four tables: the smallest load at every slew, the largest load at the first
and last slew, the refinement midpoint (0.01518 ns, 0.0005 pF) and a point
off the grid and off its midpoints (0.01321 ns with 0.0007375 pF for
dfxtp_4 and 0.0006894 pF for dfxtp_1). Each setup and hold job searched four
points again at half the step: 0.01/0.01 ns, 1.5/1.5 ns, the arithmetic
midpoint of the second constrained interval of the final grid at 0.01 ns, and
the first of the table's own unseen points. Each pin capacitance job ran its
transient twice. The following table gives the worst figure of each kind of
job, from the ``step_check`` entry of its result.

.. list-table::
   :header-rows: 1

   * - Job
     - Worst figure
     - Moved
     - Bound
   * - dfxtp_4 clock-to-Q
     - rise_transition at 0.122474 ns, 0.0005 pF
     - 0.100 ps
     - 0.126 ps
   * - dfxtp_1 clock-to-Q
     - rise_transition at 0.282311 ns, 0.0005 pF
     - 0.069 ps
     - 0.128 ps
   * - dfxtp_4 and dfxtp_1 setup and hold
     - 11 of 32 searched points, among them the unseen points
       (0.052875, 0.0498125) ns of both setup_rise tables
     - 0.078 ps
     - 0.3 ps
   * - dfxtp_4 pin capacitance
     - CLK rise_capacitance
     - 0.00014 fF
     - 0.0102 fF
   * - dfxtp_1 pin capacitance
     - CLK rise_capacitance
     - 0.00015 fF
     - 0.0102 fF

The new clock-to-Q points moved by at most 0.081 ps (dfxtp_4's
rise_transition at 0.01321 ns, bound 0.129 ps). Every constrained search
moved by 0 or 0.078 ps, which is one step of the search's last interval, so
the half-step check of a constraint resolves the search's interval and not
less. The refinement midpoints of the constraint tables other than the one
above were not searched again.

The review of the step control ran all 49 grid points of dfxtp_4 and
102 small-load midpoints at half the step, with no point past its bound, and
found the job's step within 0.107 ps of a 0.25 ps reference at 14 points
(``doc/design_review.rst``, section 5).

3 Midpoint refinement
---------------------

Every table was checked at 240 midpoints, geometric and arithmetic, against
direct ngspice runs, and no index point had to be added, as before. Each
clock-to-Q job made 300 transients: 49 on the grid, 2 settling calibrations,
240 midpoints and 9 for the step check. In the ``make lib`` run on commit
d7699e8, with four jobs at once, dfxtp_4's took 181 s and dfxtp_1's 148 s
(101 s and 87 s with the earlier step, on commit 8bb3631).

4 Sign-off
----------

``signoff run signoff/sneakpulse.toml -j 4`` (signoff 1.6c) on the library of
commit e455354 gave SIGNOFF PASS, with the CLK-inverter fault caught on CLK's
capacitance (2.854 fF against 2.035 to 2.037 fF). The following table gives
every gated arcs item of that run, from its ``report.json``, as the table
value less signoff's own ngspice run of the extracted layout, beside the same
item of the earlier run.

.. list-table::
   :header-rows: 1

   * - Item
     - dfxtp_4 present
     - dfxtp_4 earlier
     - dfxtp_1 present
     - dfxtp_1 earlier
   * - delay CLK-Q fall
     - −0.02 ps
     - +0.14 ps
     - −0.03 ps
     - +0.21 ps
   * - slew CLK-Q fall
     - −0.03 ps
     - +0.93 ps
     - −0.03 ps
     - +0.89 ps
   * - delay CLK-Q fall, between points
     - −1.42%
     - −1.38%
     - −0.72%
     - −0.68%
   * - slew CLK-Q fall, between points
     - −0.07 ps
     - +0.50 ps
     - −0.08 ps
     - +1.08 ps
   * - delay CLK-Q rise
     - −0.16 ps
     - −0.25 ps
     - −0.11 ps
     - +0.26 ps
   * - slew CLK-Q rise
     - −0.11 ps
     - +0.44 ps
     - −0.09 ps
     - +0.39 ps
   * - delay CLK-Q rise, between points
     - −0.77 ps
     - −0.94 ps
     - −0.41 ps
     - −0.49 ps
   * - slew CLK-Q rise, between points
     - +0.73 ps
     - +0.97 ps
     - −0.11 ps
     - −0.15 ps

The worst delay item is still dfxtp_4's falling delay between points, which
is the table's interpolation and not the step. The on-grid slews now lie
within 0.11 ps of signoff's runs, where the earlier ones lay up to 0.93 ps
above them. The pin capacitances agree with signoff's charge over swing
within 0.1% (dfxtp_4 CLK 2.037 fF, D 1.694 fF; dfxtp_1 CLK 2.037 fF, D
1.829 fF). Signoff compares capacitance to a factor of 1.35 only, so its own
check is rough.

5 Against the kit
-----------------

The median error of the 392 delay and slew entries against the kit's tt
tables is 3.80% (signoff's reference check of the same run, bound 10%),
against 4.06% before. dfxtp_1 lies furthest at 5.09% (5.58% before). The
following table gives the median magnitude of the error per cell and table,
with its range, computed from each run's ``models/reference.tt.csv``.
``tclsh flow/kit_histograms.tcl`` prints the histogram of each arc class from
the same file, and CI prints it on every run.

.. list-table::
   :header-rows: 1

   * - Table
     - dfxtp_4 present
     - dfxtp_4 earlier
     - dfxtp_1 present
     - dfxtp_1 earlier
   * - cell_rise
     - 1.95% (−5.9 to −0.4)
     - 1.91% (−5.8 to −0.4)
     - 3.21% (−5.5 to +12.1)
     - 3.17% (−5.5 to +12.1)
   * - cell_fall
     - 3.05% (−2.9 to +6.5)
     - 3.09% (−2.9 to +6.4)
     - 3.76% (−2.1 to +8.2)
     - 3.82% (−2.1 to +8.1)
   * - rise_transition
     - 3.43% (−4.0 to −0.4)
     - 3.48% (−4.0 to +6.5)
     - 14.58% (+9.0 to +15.6)
     - 14.97% (+13.7 to +16.9)
   * - fall_transition
     - 6.05% (−8.1 to +8.8)
     - 6.40% (−8.1 to +13.2)
     - 4.39% (−5.6 to +7.6)
     - 4.66% (−5.6 to +19.9)

Per arc class, over both cells, the medians of the present run are 2.11%
(cell_rise), 3.46% (cell_fall), 6.49% (rise_transition) and 4.83%
(fall_transition).

dfxtp_1's rise_transition still lies 9 to 16% above the kit's at every point.
The new step moved its range from +13.7 to +16.9% to +9.0 to +15.6%, while
signoff's own ngspice runs of the same extracted layout agree with the table
within 0.2%. The offset is therefore
between the kit's tables and this netlist, not in the measurement or its
step, and its cause has not been found.

6 Plain library and reports
---------------------------

``make plain JOBS=5`` on commit 6ce820c characterised every job of both cells
on the kit's plain SPICE and judged the library with ``signoff/plain.toml``.
dfxtp_4's 196 delay and slew entries lie 25.37% from the kit's tt tables at
the median, above the specification's 25%, so it is left out of the plain
library and stands on ``signoff/pending``. dfxtp_1's lie 24.74% away, so it
stays, which the plan did not expect (its trial put the plain tables 40 to 65%
away). The second run ended in SIGNOFF OPEN with dfxtp_1 passing every check
it made, and the plain constraint tables are 27% from the kit's at the median,
a figure signoff prints and does not judge.

What extraction changes is given in ``doc/extraction_change.rst``, written by
``make extraction-report`` on commit 9e6f6ae from the results of both
netlists, and dfxtp_1's setup beside the sequential-timing article's figures
in ``doc/article_comparison.rst``, written by ``make article-comparison``
from the library of commit 63767e4. At the report's 18 clock-to-Q points of
each cell, the plain netlist's delays are 31 to 49% shorter than the extracted
one's at 0.0005 pF and 7 to 24% shorter at the largest load. The extracted
delays lie within 6.5% of the kit's for dfxtp_4 and within 11.9% for dfxtp_1,
whose rising delay at its largest load (0.162 pF) is the farthest.

7 Setup, hold and pulse width
-----------------------------

The constraint tables were written by ``make lib JOBS=8`` on commit 68ecacd,
with their midpoints held to 1.5 ps and at most 8 index points added to an
axis and 12 in all (``doc/method.rst``, section 4.1). The run took about 30
minutes on 8 cores. Every table met the midpoint bound, and no table used
more than 6 added points on an axis. Both cells gained the same grids
(setup_rise 10 by 10; setup_fall 11 by 10; hold_rise 9 by 10; hold_fall 10 by 9), and the tables of the two cells were written to
``liberty/tt`` in commit 0af8362. Every table gained 0.1325, 0.3571 and
0.7071 ns of related slew, with 0.07125 or 0.0364 ns, and the setup tables and
hold_fall one or two more (0.1838, 0.19375, 1.2247 or 1.25 ns).

The following table gives each job's transients in that run beside the first
build (``make lib JOBS=8`` on commit 63767e4, midpoints held to 3 ps and at
most 4 points an axis). The four setup and hold tables of dfxtp_4 cost
14,966 transients against 6,429, and those of dfxtp_1 14,861 against
6,943. Each of those jobs now also searches four points at half the step
(section 2) against two. In both runs 14 jobs shared 8 cores, so the
core-minutes are longer than a job alone takes.

.. list-table::
   :header-rows: 1

   * - Job
     - dfxtp_4, first build
     - dfxtp_4, 1.5 ps
     - dfxtp_1, first build
     - dfxtp_1, 1.5 ps
   * - clock_to_q
     - 300
     - 304
     - 300
     - 304
   * - pin_capacitance
     - 2
     - 2
     - 2
     - 2
   * - setup_rise
     - 1,641
     - 3,823
     - 1,828
     - 3,825
   * - setup_fall
     - 1,829
     - 4,334
     - 2,136
     - 4,219
   * - hold_rise
     - 1,621
     - 3,394
     - 1,621
     - 3,433
   * - hold_fall
     - 1,338
     - 3,415
     - 1,358
     - 3,384
   * - min_pulse_width
     - 115
     - 115
     - 115
     - 115
   * - whole cell
     - 6,846
     - 15,387 (118.3 core-minutes)
     - 7,360
     - 15,282 (97.0 core-minutes)

The unseen-point gate (``doc/method.rst``, section 4.2) searched the
committed files of commit 0af8362 afresh at each table's own five points with
``make unseen JOBS=4`` on commit 0af8362. It took 44 s for the 8 tables, 45
transients a table. The following table gives its report, with each error as
the table's value less the searched one. Every table lies within the
specification's 3 ps, the worst by 0.94 ps, where the earlier tables lay
within 2.06 ps at the fixed points of the first build.

.. list-table::
   :header-rows: 1

   * - Cell
     - Constraint
     - Edge of D
     - Worst error (ps)
     - At (ns, related and constrained)
   * - dfxtp_4
     - setup
     - rise
     - +0.656
     - 1.35, 1.4037
   * - dfxtp_4
     - setup
     - fall
     - +0.562
     - 0.0285, 0.0363
   * - dfxtp_4
     - hold
     - rise
     - −0.469
     - 1.35, 1.4037
   * - dfxtp_4
     - hold
     - fall
     - +0.750
     - 0.4571, 0.1834
   * - dfxtp_1
     - setup
     - rise
     - +0.562
     - 0.0529, 0.0498
   * - dfxtp_1
     - setup
     - fall
     - +0.938
     - 0.0529, 0.0363
   * - dfxtp_1
     - hold
     - rise
     - −0.562
     - 1.35, 1.4037
   * - dfxtp_1
     - hold
     - fall
     - +0.656
     - 0.4571, 0.1834

A copy of the earlier committed ``dfxtp_4.lib`` with the names
``rise_constraint`` and ``fall_constraint`` of its ``setup_rising`` group
exchanged, which is what the planted writer fault writes, was put in
``build/swap_check``. On commit bfdd9b0, ``make unseen CELLS=dfxtp_4
LIBERTY_DIR=build/swap_check JOB_KINDS="setup_rise setup_fall" JOBS=2``
reported both tables as MISS, with worst errors of 316.9 ps and −317.1 ps at
(1.37, 1.4) ns. All ten points missed, by 24 to 317 ps. The six that lay more
than 45 ps off, beyond three doublings of the 6 ps bracket, were found from
their cold brackets, and each job made 100 transients. ``signoff run
signoff/sneakpulse.toml -j 8`` on commit 0af8362 caught the same fault on the
rebuilt file and ended in SIGNOFF PASS.

The min_pulse_width tables are given in section 7.2, and ``make unseen``
holds them beside the setup and hold tables.

The project's setup times lie above the kit's at the smallest slews: dfxtp_1
at 0.01/0.01 ns is 72.9 ps rising and 113.6 ps falling, where the kit gives
50.8 ps and 103.3 ps (``doc/article_comparison.rst``). The pass rule measures
pushout on a 0.0005 pF load; a trial during the review of the method gave
dfxtp_4's rising setup as 72.9 ps at 0.0005 pF and 62.9 ps at 0.0547 pF, so
part of the difference is the load at which the kit judged pushout, which its
file does not give. The kit's tables are no pass mark for constraints, and
signoff compares constraints only roughly (section 4).

7.1 Midpoints held to 1.5 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold_rising ``fall_constraint`` table of both cells was searched at two
points that its refinement had passed with midpoints held to 3 ps. The point
(0.0141, 0.3908) ns of related and constrained slew lies inside the cell of
0.01 to 0.1325 ns and 0.255 to 0.5 ns of dfxtp_1's committed grid, and
(0.01, 0.3775) ns is the arithmetic midpoint of the data interval 0.255 to
0.5 ns. Each search started from the committed table's value ±3 ps, as the
unseen-point gate does. The runs were made on
commit 705d37b, on the files of ``liberty/tt`` that ``make lib`` wrote on
commit 63767e4, with one command a cell::

    build/cmake/sneakpulse flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_1 \
      -job unseen_hold_fall -liberty liberty/tt/dfxtp_1.lib \
      -points "{0.0141 0.3908} {0.01 0.3775}" -out build/probe/dfxtp_1-hold_fall.tcl

Each run made 18 transients: a reference at each related slew and 8 a point.
The following table gives the table's value, the search and the error, the
table's value less the search. The errors are given to the search's last
interval of 0.094 ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Point (ns)
     - Table (ps)
     - Search (ps)
     - Error (ps)
   * - dfxtp_1
     - 0.0141, 0.3908
     - −194.11
     - −196.73
     - +2.63
   * - dfxtp_1
     - 0.01, 0.3775
     - −190.25
     - −193.06
     - +2.81
   * - dfxtp_4
     - 0.0141, 0.3908
     - −195.48
     - −198.10
     - +2.63
   * - dfxtp_4
     - 0.01, 0.3775
     - −191.67
     - −194.48
     - +2.81

Both points lie within 3 ps, so no table is left out for them, but the
midpoint (0.01, 0.3775) ns misses the 1.5 ps that midpoints are now held to.

The same commands on commit 0af8362, on the files that ``make lib`` wrote on
commit 68ecacd, gave the figures of the following table. Each run again made
18 transients. In dfxtp_1's new table (0.0141, 0.3908) ns lies in the cell of
0.01 to 0.03640 ns and 0.3571 to 0.5 ns, and (0.01, 0.3775) ns on its first
row between 0.3571 and 0.5 ns. Both errors fell below 0.6 ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Point (ns)
     - Table (ps)
     - Search (ps)
     - Error (ps)
   * - dfxtp_1
     - 0.0141, 0.3908
     - −196.11
     - −196.67
     - +0.56
   * - dfxtp_1
     - 0.01, 0.3775
     - −192.66
     - −193.03
     - +0.38
   * - dfxtp_4
     - 0.0141, 0.3908
     - −197.47
     - −198.03
     - +0.56
   * - dfxtp_4
     - 0.01, 0.3775
     - −194.08
     - −194.46
     - +0.38

``make sample JOBS=6`` on commit 705d37b rebuilt dfxtp_4 with its midpoints
held to 1.5 ps into ``build/liberty/extracted/tt``. Every constraint table
used its 4 added points on both axes and still missed 1.5 ps, so all four
were left out of that file. That led to the limit of 8 points an axis and
12 in all (``doc/design_review.rst``, section 10). The following table gives each table's work and
its worst midpoint beside the ``make lib`` run of commit 63767e4, from the
``transients`` and ``refinement`` entries of the results. The sample's counts
also hold the two points that the step check gained, about 35 transients a
table. The clock-to-Q job made 304 transients against 300.

.. list-table::
   :header-rows: 1

   * - dfxtp_4 table
     - Transients, midpoints at 3 ps
     - Transients, midpoints at 1.5 ps
     - Worst midpoint after refinement (ps)
     - At (ns)
   * - setup rise
     - 1,641
     - 3,476
     - 2.188
     - 0.19375, 0.7071
   * - setup fall
     - 1,829
     - 3,669
     - 2.188
     - 1.25, 0.03025
   * - hold rise
     - 1,621
     - 3,214
     - 1.875
     - 0.01, 1.2247
   * - hold fall
     - 1,338
     - 3,223
     - 2.031
     - 1.2247, 0.02247
   * - four tables
     - 6,429
     - 13,582
     -
     -

7.2 Pulse widths
~~~~~~~~~~~~~~~~

The min_pulse_width tables of ``liberty/tt`` were written by ``make lib
JOBS=8`` on commit 09d1076, which took 20 minutes on 8 cores. Below the bend
the width is each cell's race limit, and above it the narrowest full-swing
pulse (slew / 0.6), which the kit also writes at 0.5 and 1.5 ns. The
refinement (``doc/method.rst``, section 4.1) added the following index
points to the kit's slews and their midpoints. No midpoint or ideal-clock
check missed its half bound after them, and no table was left out.

.. list-table::
   :header-rows: 1

   * - Cell
     - Added slews (ns)
     - Worst check, high (ps)
     - Worst check, low (ps)
     - Transients
   * - dfxtp_1
     - 0.07125, 0.101875, 0.1325, 0.18381
     - 4.45 of 4.84 at 0.1162
     - 2.09 of 5.87 at the ideal clock
     - 1,133
   * - dfxtp_4
     - 0.07125, 0.101875, 0.11618, 0.1325, 0.18381
     - 2.78 of 4.66 at 0.1090
     - 5.37 of 6.98 at 0.1582
     - 1,282

The following table gives the written widths at the ideal clock (the lookup
below the first row) and at the first slews, in ns.

.. list-table::
   :header-rows: 1

   * - Slew (ns)
     - dfxtp_1 high
     - dfxtp_1 low
     - dfxtp_4 high
     - dfxtp_4 low
   * - 0 (lookup)
     - 0.1601
     - 0.2326
     - 0.1750
     - 0.2231
   * - 0.01
     - 0.1614
     - 0.2343
     - 0.1756
     - 0.2249
   * - 0.07125
     - 0.1696
     - 0.2452
     - 0.1794
     - 0.2356
   * - 0.101875
     - 0.1781
     - 0.2562
     - 0.1847
     - 0.2468
   * - 0.1325
     - 0.2208
     - 0.2716
     - 0.2208
     - 0.2626
   * - 0.18381
     - 0.3064
     - 0.3064
     - 0.3064
     - 0.3064

``make unseen`` in CI run H (``doc/ci_times.rst``, section 5), on the
committed files of commit b9f8878, searched each table afresh at its unseen
slews and passed all 12 tables of both cells, the setup and hold ones with
the figures of section 7. The following table
gives the pulse-width tables, each error as the table's value less the
search. In ``make lib`` on commit 09d1076 the step check of both pulse-width
jobs moved no figure by more than 0.044 ps, against 0.3 ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Slews
     - Worst error (ps)
     - At (ns)
     - At the ideal clock (ps)
     - Transients
   * - dfxtp_1
     - rise_constraint (high)
     - 11
     - +2.50 of 10.28
     - 0.1233
     - −0.86 of 8.05
     - 134
   * - dfxtp_1
     - fall_constraint (low)
     - 11
     - −2.11 of 11.73
     - 0 (ideal clock)
     - −2.11 of 11.73
     - 192
   * - dfxtp_4
     - rise_constraint (high)
     - 12
     - +3.79 of 9.36
     - 0.1119
     - −0.47 of 8.77
     - 147
   * - dfxtp_4
     - fall_constraint (low)
     - 12
     - +6.87 of 14.32
     - 0.1684
     - −2.19 of 11.27
     - 219

