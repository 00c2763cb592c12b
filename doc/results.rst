Results at tt
=============

1 Library
---------

The library holds dfxtp_4 and dfxtp_1 at tt_025C_1v80, each with its pin
capacitances and its rising_edge CLK-to-Q arc (cell_rise, cell_fall,
rise_transition, fall_transition) on the kit's 7 by 7 grid. The files in
``liberty/tt/`` were written by ``make lib JOBS=4`` on 2026-12-22 (commit
8bb3631). Setup, hold and min_pulse_width are not written yet and stand on
``signoff/pending``.

2 Midpoint refinement
---------------------

Every table was checked at 240 midpoints, geometric and arithmetic, against
direct ngspice runs, and no index point had to be added. The following table
gives the worst midpoint of each table, from the ``refinement`` entry of the
job results of the same ``make lib`` run. The bound is 5% or 2 ps, whichever is
larger.

.. list-table::
   :header-rows: 1

   * - Table
     - dfxtp_4 worst (ps, %)
     - dfxtp_1 worst (ps, %)
   * - cell_rise
     - 7.82, 1.55
     - 7.30, 1.59
   * - cell_fall
     - 9.26, 1.69
     - 7.98, 1.62
   * - rise_transition
     - 0.74, 2.57
     - 0.80, 3.00
   * - fall_transition
     - 0.72, 1.77
     - 1.18, 6.21 (under the 2 ps floor)

Each clock-to-Q job made 291 transients: 49 on the grid, 2 settling
calibrations and 240 midpoints. dfxtp_4's took 101 s and dfxtp_1's 87 s.

3 Sign-off
----------

``signoff run signoff/sneakpulse.toml -j 4`` (signoff 1.6c) on the same
library gave SIGNOFF PASS. The following table gives every gated arcs item of
that run, from its ``report.json``, as the table value against signoff's own
ngspice run of the extracted layout.

.. list-table::
   :header-rows: 1

   * - Item
     - dfxtp_4 table / ngspice (ps)
     - error
     - dfxtp_1 table / ngspice (ps)
     - error
   * - delay CLK-Q fall
     - 368.71 / 368.57
     - +0.04%
     - 371.83 / 371.62
     - +0.05%
   * - slew CLK-Q fall
     - 30.02 / 29.09
     - +0.93 ps
     - 19.17 / 18.28
     - +0.89 ps
   * - delay CLK-Q fall, between points
     - 499.71 / 506.68
     - −1.38%
     - 352.24 / 354.65
     - −0.68%
   * - slew CLK-Q fall, between points
     - 28.62 / 28.11
     - +0.50 ps
     - 21.27 / 20.18
     - +1.08 ps
   * - delay CLK-Q rise
     - 346.06 / 346.31
     - −0.07%
     - 383.24 / 382.98
     - +0.07%
   * - slew CLK-Q rise
     - 63.19 / 62.75
     - +0.71%
     - 54.34 / 53.95
     - +0.73%
   * - delay CLK-Q rise, between points
     - 378.54 / 379.48
     - −0.25%
     - 403.21 / 403.70
     - −0.12%
   * - slew CLK-Q rise, between points
     - 108.69 / 107.72
     - +0.90%
     - 187.17 / 187.32
     - −0.08%

The pin capacitances agree with signoff's charge over swing within 0.3%
(dfxtp_4 CLK 2.033 fF against 2.035 to 2.037 fF, D 1.690 fF against 1.693 to
1.694 fF; dfxtp_1 CLK 2.033 fF, D 1.825 fF against 1.829 fF). Signoff
compares capacitance to a factor of 1.35 only, so its own check is rough.

4 Against the kit
-----------------

The median error of the 392 delay and slew entries against the kit's tt
tables is 4.06% (signoff's reference check of the same run, bound 10%), and
dfxtp_1 lies furthest at 5.58%. The following table gives the median
magnitude of the error per cell and table, computed from that run's
``models/reference.tt.csv``. ``tclsh flow/kit_histograms.tcl`` prints the
histogram of each arc class from the same file, and CI prints it on every run.

.. list-table::
   :header-rows: 1

   * - Table
     - dfxtp_4
     - dfxtp_1
   * - cell_rise
     - 1.91% (−5.8 to −0.4)
     - 3.17% (−5.5 to +12.1)
   * - cell_fall
     - 3.09% (−2.9 to +6.4)
     - 3.82% (−2.1 to +8.1)
   * - rise_transition
     - 3.48% (−4.0 to +6.5)
     - 14.97% (+13.7 to +16.9)
   * - fall_transition
     - 6.40% (−8.1 to +13.2)
     - 4.66% (−5.6 to +19.9)

dfxtp_1's rise_transition lies 14 to 17% above the kit's at every point,
while signoff's own ngspice runs of the same extracted layout agree with it
within 1%. The offset is therefore between the kit's tables and this
netlist, not in the measurement, and its cause has not been found.
